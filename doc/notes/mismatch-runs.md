# Mismatch in the injected-cycle error

## How the runs work

ASAP7 has no mismatch models, so mismatch is a fixed-seed threshold shift (`delvtrand`) on every device of chosen cells, drawn from numpy's default generator with sigma = sigma_vt1 / sqrt(nfin) (sigma_vt1 = 15 mV at every corner). `bench/mismatch.py` writes the netlist copy and draws cell by cell in the order it is given, so a seed means the same shifts in every bench that names the same cells. A cell's devices share one definition, so only a cell placed once in the loop gets mismatch between the devices it compares: the mux (`sia_mux`), and the detector with the pump (`sia_pfd`, `sia_cp`). The reference stages and the ring's stages share `sia_stage`; their delay mismatch moves the shaped reference at the mux and at the detector alike and so hardly touches the injected cycle, which these runs do not cover.

`make mismatch` runs, at tt, ss and ff and one ngspice process at a time in each:

- the mux bench with `MISMATCH_SEEDS=20`: after its own run it reruns the three compared windows at the matched band and vctrl for each seed of `sia_mux` and prints the signed ref-to-fb skew of each;
- the detector bench with `MISMATCH_SEEDS=20`: instead of its sweep it places two windows at ±5 ps (closed the counter's lag after the later edge, from a run of the reference stages alone) and takes the static offset as the zero of the line through their vctrl steps, for the matched detector and pump and for each seed of `sia_pfd` and `sia_cp`;
- `bench/mismatch_table.py`, which writes `bench/mismatch_seeds.toml` from the two benches' output.

The table's first comment lines record a sha256 digest of every netlist in spice/ and of the three corners' parameters and the seed count (`model/sources.py`). The loop bench computes the same digest from the tree and refuses a table whose digest differs, so any netlist change means a fresh `make mismatch` before the loop bench runs again. The mux and detector halves take about 25 and 19 minutes wall and can run side by side.

A seed moves the injected-cycle error by its change of mux skew (reference path less ring path) and by minus its change of static offset (fb less reference), because the injected edge leaves the mux on the reference's path and the loop settles where the detector and pump leave vctrl alone. The table keeps, per corner and block, the seed that moves the error furthest in the direction of the matched loop's own error, and under `other_` the seeds that move it furthest the other way. That direction comes from the matched loop bench, passed to the table script by the Makefile's LOOP_ERRORS. A corner without one takes the direction in which the two blocks' worst seeds together move the error further.

The loop bench runs the loop matched. Before the loop run it reruns the mux bench's three compared windows at its own 4 GHz band and vctrl, matched and with each table seed on `sia_mux`, and the detector bench's two offset windows, matched and with each table seed on `sia_pfd` and `sia_cp` (the same functions as `make mismatch`, in subfolders of its run folder). It adds each pair's measured shift to the matched loop's signed injected-cycle error and prints the larger in size as injected_error_ps, with injected_matched_ps, the measured shifts and the table's own shift beside it. Both ways are taken because a matched error of a ps or less can end further from zero the other way. The table thus only chooses the seeds, and the figure comes from simulations of the tree it runs on. The short windows take about 3 minutes a corner. With `--seeds` the bench puts the table's seeds on the devices of the whole loop instead; the section on the loop with the worst seeds shows why that is not the default.

## Figures

`make mismatch` on this tree (schematic, `MISMATCH_SEEDS=20`), the two halves side by side on a machine shared with other simulations: the mux half took 25.5 minutes wall (21 to 25 s a seed), the detector half about 15 minutes within a 18.9-minute job that also ran the detector bench at ss and ff. Changes from the matched figure, in ps:

| Corner | Mux skew, matched | Mux sigma | Mux least, most (seed) | Offset, matched | Offset sigma | Offset least, most (seed) |
|---|---|---|---|---|---|---|
| tt | 0.219 | 0.67 | -1.50 (18), +1.36 (6) | -4.31 | 1.93 | -4.73 (3), +3.24 (2) |
| ss | 0.149 | 0.71 | -1.66 (18), +1.35 (6) | -5.01 | 3.28 | -9.14 (3), +5.21 (5) |
| ff | 0.192 | 0.62 | -1.37 (18), +1.29 (6) | -3.74 | 1.45 | -3.61 (3), +2.15 (5) |

The mux stays within its 2 ps budget at every corner and seed. The detector with the pump spreads 1.5 to 3.3 ps at one sigma, against 5 to 7 ps with the replica pump of the first runs, and still over the 2.5 ps that the budget gives the detector's input skew and the pump's mismatch together. Seed 3 at ss is set by the detector's own devices (`doc/notes/cp-mismatch.md`).

The table, written with the matched errors of the loop runs below in LOOP_ERRORS, holds:

| Corner | Direction | Seeds that way (mux, detector) | Shift (ps) | Seeds the other way | Shift (ps) |
|---|---|---|---|---|---|
| tt | short | 18, 2 | -4.74 | 6, 3 | +6.08 |
| ss | short | 18, 5 | -6.87 | 6, 3 | +10.49 |
| ff | short | 18, 5 | -3.52 | 6, 3 | +4.90 |

The loop runs were made with the first table of these runs, which had the old LOOP_ERRORS (none at ss, so ss took the long way as its own). Both tables hold the same seed pairs at every corner, and the loop bench measures both pairs, so the figures below hold for either.

The loop bench on this tree (`signoff sim signoff/siatick.toml loop --corner C --at ratio=8 -j 1`, with `--out` for the second corner run beside the first; schematic, matched loop, the shifts from its own short windows), in ps:

| Corner | Matched error | Shift that way | Shift the other way | injected_error_ps | Wall time (short windows) |
|---|---|---|---|---|---|
| tt | -0.671 | -4.736 | +6.083 | 5.412 | 13.0 min (2.0 min) |
| ss | -1.229 | +10.487 | -6.868 | 9.259 | 12.9 min (2.0 min) |
| ff | -0.406 | -3.525 | +4.902 | 4.496 | 16.0 min (2.0 min) |

The shifts that the loop bench measures agree with the table's to within 0.01 ps, because they are the same decks at the same corner. At ss the figure comes from the way opposite to the matched error, and the matched error's own way alone would give 8.10 ps. At tt the two ways give 5.407 and 5.412 ps, and at ff 3.93 and 4.50 ps. Every corner meets the 10 ps row, ss with 0.74 ps to spare. The same runs give lock_ns 35.96, 45.95 and 29.97, loop_gain 0.1287, 0.104 and 0.1652, power_mw 0.3527, 0.2716 and 0.4933, and dropout_cycles 8, 9 and 8 at tt, ss and ff; the power at tt is 2 % over the last CI run's 0.345 mW, most likely the buffer copy on the reference, whose share was not measured.

The first ff run stopped after the loop had locked, on its power figure: ngspice prints the stop time to six digits, and at 92.5 ns that rounded past the last sample (92.50036 ns printed as 92.5004 ns), so the power window ended outside the data. The bench now ends that window at the last sample, and the ff figures above are from the rerun.

## The loop with the worst seeds (replica pump)

These runs were made on an earlier tree, with the replica pump and the table of its seeds (mux seed 18, detector seed 6, combined shifts of -13 to -15 ps).

### Worst seeds on the devices

The loop at tt and N = 8 with mux seed 18 and detector seed 6 on the devices (`signoff sim signoff/siatick.toml loop --corner tt --at ratio=8` on the tree of the table's commit, which applied the seeds by default; 14.2 minutes wall, presets 2.3) started 54.49 ps late, declared lock in the logic at 61.96 ns and settled at +9.5 ps against -3.1 ps matched, about the 12.9 ps by which seed 6 moves the detector's zero in the detector bench. It printed no lock time: the error came within 2 ps of its settled value only at window 26 of 44, which leaves 18 held cycles where the bench asks for 20, so no injected-cycle error, loop gain or power was printed either. Read from that run's waveform with the bench's own functions, the injected-cycle error over the last 10 reference cycles is -14.64 ps (|14.64| against the 10 ps limit), the loop gain from the decay 0.082 (below the 0.0956 floor), and the power 0.308 mW. The static account predicts a shift of -14.41 ps from the two seeds, and the run moved the error by -12.21 ps (from the matched -2.43 ps), so the table's sign holds and its size is within about 15 %. The seeded run's slower decay (gain 0.082 against 0.123 matched) shows that the seeds also change the pump's current, which the static offset does not cover.

A longer run would give the lock time, at about 10 ns more of simulation a corner. Because the bench must print every figure in the CI run, the default is now the matched run with the table's shift added.

### Matched run with the shift added

The loop bench as committed, at tt and N = 8 (`signoff sim signoff/siatick.toml loop --corner tt --at ratio=8`, schematic, 16.4 minutes wall with presets of 2.5, the machine shared): lock_ns 35.96, loop_gain 0.1231, power_mw 0.3113, injected_matched_ps -2.426, mismatch_shift_ps -14.406 and injected_error_ps 16.832, which misses the 10 ps row. The simulation is the matched one of `doc/notes/mux-ref-stage.md`, and its figures other than the injected-cycle error are the same. At ff the same sum gives 1.488 + 14.665 = 16.15 ps from the matched ff run and the table; the bench was not rerun at ff with the shift.

## What follows

The mux's mismatch is small (at most 1.7 ps of skew), and the injected-cycle error with mismatch is set by the detector. The self-balanced pump took the pump's part down, and at ss the detector's clock input nmos and the one-fin devices that end its pulses on cut are now most of the spread; `doc/notes/cp-mismatch.md` gives their figures and the sizes that would halve them.

The table goes stale whenever a netlist changes, and the loop bench then refuses it, so `make mismatch` must run again after every netlist change that lands.
