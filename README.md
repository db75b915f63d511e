# Siatick

Siatick is a multiplying delay-locked loop (MDLL), delivered as clock IP for the transmit side of a die-to-die link. It multiplies a 500 MHz reference by 6, 7 or 8 and forwards a 3.0, 3.5 or 4.0 GHz clock to the lanes. The design is pre-layout, on ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt), at 0.7 V ± 5% from -40 to 125 C.

```
            ┌──────────────────────────── ring ─────────────────────────────┐
 ref ──┬───▶│ sia_mux ──▶ sia_stage ──▶ sia_stage ──▶ sia_stage ──▶ sia_stage │──┬──▶ sia_buf ──▶ clk_out (20 fF)
       │    │  (OAI22)     + sia_bank    + sia_bank    + sia_bank    + sia_bank │  │ fb
       │    └────▲───────────────▲─────────────▲──────────────────────────────┘  │
       │  sel    │ selb     vbp, vbn      band[5:0]                             │
       │   ┌─────┴─────┐  ┌──────┴──────┐                                     │
       ├──▶│ sia_ctr   │◀─┤ sia_vi      │◀── vctrl ◀── sia_cp (Cf) ◀── sia_pfd ◀┤
       │   │ TSPC ÷N   │fb└─────────────┘                   up, dn     ▲  far  │
       │   └─────┬─────┘                                          sel │   │    │
       │         └── pfd_en ──────────────────────────────────────────┘   │    │
       │                                      s2 ──▶ sia_presc (÷16) ──▶ cnt_clk
       └──▶ sia_div2 ──▶ clk (250 MHz) ──▶ sia_ctrl (RTL) ◀── cnt_clk, far
                                           band, r, park, inject, cp_en, preset, bias_en, lock, irq
```

The ring is the injection mux and four current-starved inverters, five inversions in all. Once every N output cycles the select counter switches the mux from the ring's own edge to the reference edge, so the ring restarts from a clean edge and its jitter does not pile up beyond one reference period. The counter launches sel half a ring cycle before the injection and retires it after the later of the reference edge and the replaced ring edge. The gated phase detector compares those two edges, and the charge pump moves vctrl on one filter capacitor until they coincide. Each stage carries a 6-bit switched-capacitor bank for the coarse bands, sized as the switched arrays of wideband LC oscillators ("8.64–11.62 GHz CMOS VCO and divider in a zero-IF 802.11a/b/g WLAN and Bluetooth application", Section 2.2.1). The control logic (`rtl/sia_ctrl.sv`) runs on the reference divided by two: it searches the band by counting the prescaled ring, parks, injects, closes the pump, and judges lock from the detector's lock-window flag.

## Results

RESULTS_TABLE

## Using it

Two commands do the set-up and the work on a fresh machine. Both install the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make loop` | The closed loop on transistors at the typical corner and N = 8, with the control logic Verilated and co-simulated through ngspice's d_cosim. `make loop CORNER=ss N=6` picks another corner and ratio. |
| `make test` | The project's tests (pytest), which CI runs too. |

Other targets:

| Command | What it does |
|---|---|
| `make model` | The loop model fitted to the block benches at tt, ss and ff, and compared with the transistor loop on a reference phase step |
| `make model-params` | Regenerates `model/params_tt.toml`, the typical table that the logic bench runs on |
| `make line`, `mux`, `select`, `pfd`, `buffer`, `divider` | One block bench at `CORNER` |
| `make logic`, `make reset` | The logic bench (cocotb on Icarus around the model) and the reset test |

The project needs the machine's ngspice (with its vlnggen script), Verilator, Icarus Verilog, Yosys and the ASAP7 kit under `$PDK_ROOT`, and the `signoff` tool, which judges every row of the specification at each corner. `signoff run signoff/siatick.toml` runs it whole, and only `SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists what is not met or not built yet, each with its reason. CI (`.ci/run`) runs `make test` and `signoff run signoff/siatick.toml`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | One leaf block a file (`sia_mux`, `sia_stage`, `sia_bank`, `sia_vi`, `sia_cp`, `sia_pfd`, `sia_ctr`, `sia_div2`, `sia_buf`), the assemblies `sia_line`, `sia_presc` and `sia_core` that the benches include, and `junction.sp`, the per-fin junction rule every block uses |
| `rtl/` | The control logic, `sia_ctrl.sv` |
| `model/` | The sampled loop model (Python package) and its typical table |
| `bench/` | Bench decks and scripts, the measurement code (`measure.py`) and the loop bench's d_cosim wrapper of the logic |
| `tb/` | The logic bench (cocotb on Icarus around the model), the cold-start runner and the reset test |
| `tests/` | pytest tests and planted faults (`tests/faults/`) |
| `doc/` | Design review table, CPU record, design notes (`doc/notes/`) and plots |
| `signoff/` | The configuration, the locked limits and the pending list |

Python packages: numpy, scipy, matplotlib and python-control for the benches, the model and the plots, cocotb for the logic bench, and pytest for the tests.
