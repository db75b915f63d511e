# Mismatch in the injected-cycle error

## How the runs work

ASAP7 has no mismatch models, so mismatch is a fixed-seed threshold shift (`delvtrand`) on every device of chosen cells, drawn from numpy's default generator with sigma = sigma_vt1 / sqrt(nfin) (sigma_vt1 = 15 mV at every corner). `bench/mismatch.py` writes the netlist copy and draws cell by cell in the order it is given, so a seed means the same shifts in every bench that names the same cells. A cell's devices share one definition, so only a cell placed once in the loop gets mismatch between the devices it compares: the mux (`sia_mux`), and the detector with the pump (`sia_pfd`, `sia_cp`). The reference stages and the ring's stages share `sia_stage`; their delay mismatch moves the shaped reference at the mux and at the detector alike and so hardly touches the injected cycle, which these runs do not cover.

`make mismatch` runs, at tt, ss and ff and one ngspice process at a time in each:

- the mux bench with `MISMATCH_SEEDS=20`: after its own run it reruns the three compared windows at the matched band and vctrl for each seed of `sia_mux` and prints the signed ref-to-fb skew of each;
- the detector bench with `MISMATCH_SEEDS=20`: instead of its sweep it places two windows at ±5 ps (closed the counter's lag after the later edge, from a run of the reference stages alone) and takes the static offset as the zero of the line through their vctrl steps, for the matched detector and pump and for each seed of `sia_pfd` and `sia_cp`;
- `bench/mismatch_table.py`, which writes `bench/mismatch_seeds.toml` from the two benches' output.

A seed moves the injected-cycle error by its change of mux skew (reference path less ring path) and by minus its change of static offset (fb less reference), because the injected edge leaves the mux on the reference's path and the loop settles where the detector and pump leave vctrl alone. The table keeps, per corner and block, the seed that moves the error furthest in the direction of the matched loop's own error. That direction comes from the matched loop bench at tt and ff (-2.426 and -1.488 ps, the injected cycle short at both; see `doc/notes/mux-ref-stage.md`), passed to the table script by the Makefile's LOOP_ERRORS. The loop was not run at ss, so there the table takes the direction in which the two blocks' worst seeds together move the error further.

The loop bench runs matched and adds the table's combined shift at its corner to the injected cycle's signed error before it prints injected_error_ps, so the figure holds the matched loop's error and the worst shift of both blocks' mismatch in the same direction. It refuses a table whose direction opposes the loop's own error at that corner, since adding that shift would shrink the figure. With `--seeds` it puts the table's seeds on the devices instead, in every deck of the run, presets too; that was the first plan, and the next section shows why it is not the default.

## Figures

`make mismatch` on this tree (schematic, `MISMATCH_SEEDS=20`, the detector bench with sia_stage and sia_bank among its cells), the machine shared with up to eight other simulations. The mux runs took 35.1 minutes wall for the three corners (28 to 38 s a seed), the detector runs 22.1 minutes (17 to 25 s a seed).

Mux ref-to-fb skew (reference path less ring path), in ps:

| Corner | Matched | Seeds, least to most | Standard deviation | Worst seed |
|---|---|---|---|---|
| tt | -0.049 | -1.506 to 1.264 | 0.66 | 18 (-1.506) |
| ss | -0.286 | -1.883 to 0.980 | 0.69 | 18 (-1.883) |
| ff | 0.051 | -1.319 to 1.308 | 0.62 | 18 (-1.319) |

Static offset of the detector with the pump (fb less reference at which a window leaves vctrl alone), in ps:

| Corner | Matched | Seeds, least to most | Standard deviation | Worst seed |
|---|---|---|---|---|
| tt | -3.73 | -14.32 to 9.22 | 6.2 | 6 (9.22) |
| ss | -4.60 | -13.34 to 6.82 | 4.9 | 6 (6.82) |
| ff | -3.08 | -17.47 to 10.22 | 6.8 | 16 (-17.47) |

The mux stays within its 2 ps budget at every corner and seed. The detector with the pump does not stay within the 2.5 ps that the budget gives the detector's input skew and the pump's mismatch together: its offset spreads by 5 to 7 ps at one sigma. The review estimated 3.5 ps at one sigma from the pump's mismatch alone; these runs put mismatch on the detector and the pump together and do not separate the two.

The table (`bench/mismatch_seeds.toml`) then holds:

| Corner | Direction | Mux seed (shift, ps) | Detector seed (shift, ps) | Together (ps) |
|---|---|---|---|---|
| tt | short, from the matched loop | 18 (-1.46) | 6 (-12.95) | -14.41 |
| ss | short, the worse way | 18 (-1.60) | 6 (-11.42) | -13.01 |
| ff | short, from the matched loop | 18 (-1.37) | 6 (-13.30) | -14.66 |

## The loop with the worst seeds

### Worst seeds on the devices

The loop at tt and N = 8 with mux seed 18 and detector seed 6 on the devices (`signoff sim signoff/siatick.toml loop --corner tt --at ratio=8` on the tree of the table's commit, which applied the seeds by default; 14.2 minutes wall, presets 2.3) started 54.49 ps late, declared lock in the logic at 61.96 ns and settled at +9.5 ps against -3.1 ps matched, about the 12.9 ps by which seed 6 moves the detector's zero in the detector bench. It printed no lock time: the error came within 2 ps of its settled value only at window 26 of 44, which leaves 18 held cycles where the bench asks for 20, so no injected-cycle error, loop gain or power was printed either. Read from that run's waveform with the bench's own functions, the injected-cycle error over the last 10 reference cycles is -14.64 ps (|14.64| against the 10 ps limit), the loop gain from the decay 0.082 (below the 0.0956 floor), and the power 0.308 mW. The static account predicts a shift of -14.41 ps from the two seeds, and the run moved the error by -12.21 ps (from the matched -2.43 ps), so the table's sign holds and its size is within about 15 %. The seeded run's slower decay (gain 0.082 against 0.123 matched) shows that the seeds also change the pump's current, which the static offset does not cover.

A longer run would give the lock time, at about 10 ns more of simulation a corner. Because the bench must print every figure in the CI run, the default is now the matched run with the table's shift added.

### Matched run with the shift added

The loop bench as committed, at tt and N = 8 (`signoff sim signoff/siatick.toml loop --corner tt --at ratio=8`, schematic, 16.4 minutes wall with presets of 2.5, the machine shared): lock_ns 35.96, loop_gain 0.1231, power_mw 0.3113, injected_matched_ps -2.426, mismatch_shift_ps -14.406 and injected_error_ps 16.832, which misses the 10 ps row. The simulation is the matched one of `doc/notes/mux-ref-stage.md`, and its figures other than the injected-cycle error are the same. At ff the same sum gives 1.488 + 14.665 = 16.15 ps from the matched ff run and the table; the bench was not rerun at ff with the shift.

## What follows

The mux's mismatch is small (at most 1.9 ps of skew), and the injected-cycle error with mismatch is set by the detector with the pump. Larger or longer pump current devices, or a pump whose up and down currents are trimmed against each other, would be the first remedies, and the detector's flops on slow edges would need a look of their own; none was tried here.
