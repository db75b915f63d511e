# Siatick

Siatick is a multiplying delay-locked loop (MDLL), delivered as clock IP for the transmit side of a die-to-die link. It multiplies a 500 MHz reference by 6, 7 or 8 and forwards a 3.0, 3.5 or 4.0 GHz clock to the lanes. The design is pre-layout, on ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt), at 0.7 V ± 5% from -40 to 125 C.

```
            ┌──────────────────────────── ring ─────────────────────────────┐
 ref ──┬───▶│ sia_mux ──▶ sia_stage ──▶ sia_stage ──▶ sia_stage ──▶ sia_stage │──┬──▶ sia_buf ──▶ clk_out (20 fF)
       │    │  (NAND)      + sia_bank    + sia_bank    + sia_bank    + sia_bank │  │ fb
       │    └────▲───────────────▲─────────────▲──────────────────────────────┘  │
       │   sel   │ selb     vbp, vbn      band[5:0]                             │
       │   ┌─────┴─────┐  ┌──────┴──────┐                                     │
       ├──▶│ sia_ctr   │  │ sia_vi      │◀── vctrl ◀── sia_cp (Cf) ◀── sia_pfd ◀┤
       │   │ TSPC ÷N   │  └─────────────┘                   up, dn        ▲     │
       │   └─────┬─────┘                                               sel │     │
       └─────────┼──────────────────────────────────────────────────────┘     │
                 └── pfd_en                    s2 ──▶ sia_presc (÷16) ──▶ cnt_clk
 ref ──▶ sia_div2 ──▶ clk (250 MHz, for the control logic)
```

The ring is the injection mux and four current-starved inverters, five inversions in all. Once every N output cycles the select counter switches the mux from the ring's own edge to the reference edge, so the ring restarts from a clean edge and its jitter does not pile up beyond one reference period. The gated phase detector compares that reference edge with the ring edge it replaced, and the charge pump moves vctrl on one filter capacitor until the two coincide. Each stage carries a 6-bit switched-capacitor bank for the coarse bands, sized as the switched arrays of wideband LC oscillators ("8.64–11.62 GHz CMOS VCO and divider in a zero-IF 802.11a/b/g WLAN and Bluetooth application", Section 2.2.1).

## Results

RESULTS_TABLE

## Using it

Two commands do the set-up and the work on a fresh machine (after `bash .ci/run` has installed the Python packages, or `python3 -m pip install numpy scipy matplotlib pytest`):

| Command | What it does |
|---|---|
| `make loop` | The closed loop on transistors at the typical corner and N = 8. `make loop CORNER=ss N=6` picks another corner and ratio. |
| `make test` | The project's tests (pytest), which CI runs too. |

`make line`, `make mux`, `make select`, `make pfd`, `make buffer` and `make divider` run one block bench at `CORNER`. Each bench is a command in `signoff/siatick.toml` and can also be run as `signoff sim signoff/siatick.toml BENCH --corner tt`.

The project needs the `signoff` tool, which judges every row of the specification at each corner. `signoff run signoff/siatick.toml` runs it whole, and only `SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists what is not met or not built yet, each with its reason. CI (`.ci/run`) runs `make test` and `signoff run signoff/siatick.toml`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | One leaf block a file (`sia_mux`, `sia_stage`, `sia_bank`, `sia_vi`, `sia_cp`, `sia_pfd`, `sia_ctr`, `sia_div2`, `sia_buf`), and the assemblies `sia_line`, `sia_presc` and `sia_core` that the benches include |
| `bench/` | Bench scripts, the measurement code (`measure.py`) and bench aids (`bench/aids/`, behavioural stand-ins used while closing the loop, never part of the IP) |
| `tests/` | pytest tests, written cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Design review table, CPU record, design notes (`doc/notes/`) and plots |
| `signoff/` | The configuration, the locked limits and the pending list |

Python packages: numpy, scipy and matplotlib for the benches and plots, pytest for the tests.
