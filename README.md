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

Every figure below comes from transistors on the schematic (every block as hand-written SPICE on the kit's LVT devices, estimated wire loads, no layout), run by the benches named in the last column through `signoff sim` on this tree. No figure comes from the model or from an extracted layout, and none is a random-jitter estimate.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, any band (GHz) | at most 3.0 | 1.47 | 0.88 | 2.47 | line |
| Highest frequency, any band (GHz) | at least 4.0 | 7.15 | 5.12 | 9.68 | line |
| Least band overlap (steps) | at least 0.333 | 0.536 | **0.299** | 0.761 | line |
| Lock on transistors, N = 8 (ns) | at most 150 | 41.0 | 59.0 | **not settled** | loop |
| Injected-cycle period error, N = 8 (ps) | at most 10 | 3.6 | 5.6 | **58** | loop |
| Power at 4 GHz (mW) | at most 8 (tt) | 0.20 | | | loop |
| Buffer duty-cycle distortion, worst of 20 seeds (%) | at most 2 | 1.86 | 1.92 | 1.64 | buffer |
| Loop gain G from the phase-error decay | 0.0956 to 0.2677 | 0.179 | 0.140 | | loop |
| Lock window (ps) | 16 to 30 | 22.8 | 26.7 | 19.4 | pfd |
| Mux ref-to-fb skew (ps) | at most 2 | **6.4** | **7.8** | **5.8** | mux |

Bold figures miss their limit and stand in `signoff/pending` with their reasons. Lock time with the band search, loop bandwidth, random jitter, supply-induced jitter and the model's agreement need the loop model, the ripple bench and the control logic, which are not built yet, so those rows are open too. At ff the loop does not settle: every other select window misses the ring's edge and the phase error stays near -40 ps (see `doc/notes/loop-ff-stuck.md`).

![Lock transient at tt](doc/img/lock_transient_tt.png)

The lock transient above is the loop bench at tt and N = 8, plotted by `bench/plot_loop.py` from that run's waveforms. The loop starts from park with vctrl preset to make the ring 10 degrees (55.6 ps) slow. The first regular window after the start-up cycles shows 54 ps, the error is within 2 ps of its settled value from 41 ns on, and the settled error is -10 ps (the ring edge arrives 10 ps before the reference).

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
