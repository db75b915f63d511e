# Capture limit of a late ring

A ring that comes back late by e has a pulse of only T/2 - e behind the injected edge, and past some lateness the stages no longer pass it (`doc/notes/select-late-ring.md`). We call the latest start whose windows still read true the capture limit. At ss and N = 8 the band search can end on code 0 with the ring a few counts slow, about 15.6 ps of late start for each count of 128, so the search must leave no start beyond this limit. The search's bound is set so that the latest start it can leave, a slow code 0 at the bound plus one count, is about 52 ps at N = 8. That figure is the floor of the `late_capture` row.

## How it is measured

The select bench bisects the lateness at N = 6 and N = 8 after its own starts. Each probe is a start from park with two windows, at the arrival of the start late by one step plus one count. A probe reads true when both windows close with one reference and one fb edge, every cycle holds N fb edges, and each error less the ring's own detuning stays within 5 ps of the offset of the start on time. The lateness taken is the detuning the ring gave, not the one aimed at.

The bracket starts from the starts already run. Its low end is the latest of them that read true (the start on time, or the late start one step plus one count off when it passes), and its high end is the earliest later one that failed, or half a ring period where none did, because at T/2 there is no pulse left. Four probes follow, each halfway between the latest start that read true and the earliest later one that failed. `late_capture_ps` is the smaller of the two ratios' latest true starts, so it never lies above a run that read true.

The model bench runs the same probes at N = 8 alone (`fit_capture` in `bench/model.py`, with the select bench's functions). It sets the ring from its own fitted ring table rather than from ring decks, corrects the table by the period of one start on time, and bisects five times between that start and half a ring period. The result is the table's `capture_late`. In the model a window whose ring is later than `capture_late` is lost: far is set and the pump makes no correction, so vctrl only droops. The early side is not limited.

## Figures

Select bench, `signoff sim signoff/siatick.toml select --corner C -j 1` (schematic). Each ratio gives the latest probe that read true and the earliest later one that failed.

| Corner | N = 6 true / failed (ps) | N = 8 true / failed (ps) | late_capture_ps | Wall | User CPU |
|---|---|---|---|---|---|
| tt | 73.3 / 78.7 | 53.8 / 58.4 | 53.84 | 4:36 | 275 s |
| ss | 71.9 / 78.0 | 55.5 / 61.7 | 55.49 | 4:43 | 281 s |
| ff | 71.2 / 75.9 | 56.8 / 60.9 | 56.78 | 4:08 | 238 s |

The row is met at all three corners. The tt and ss runs were made before the bracket was capped at half a ring period. At those corners every bracket already ended on a failed start below the cap, so the code today makes the same runs. At ff the first run, without the cap, bisected up from 165 ps and gave 54.74 ps (54.7 true, 63.9 failed) in 5:27 and 309 s. The run above is the one with the cap. The bench without the bisection took 2:59 and 178 s at tt on the same day, so the bisection added 97 s of CPU there. The bench stayed within 5 core-minutes a corner in these runs, with one other simulation of ours on the machine most of the time.

Model bench, `signoff sim signoff/siatick.toml model --corner C -j 1` (schematic runs; lock from the model fitted to them):

| Corner | N = 8 true / failed (ps) | capture_late | Capture runs | Bench wall | User CPU | lock_us |
|---|---|---|---|---|---|---|
| tt | 56.0 / 60.0 | 55.98 ps | 73 s | 5:36 | 332 s | 4.083 |
| ss | 51.4 / 54.4 | 51.40 ps | 64 s | 3:39 | 213 s | 4.095 |

`make model-params` ran the tt model bench again and gave the same 55.98 ps. The committed `model/params_tt.toml` comes from that run. Every other figure in the table moved as well, because the table it replaced predated the present netlists.

## Late code 0 in the model

To check that the model now fails where the chip would, code 0 was slowed by hand in the ss table from the model run above. `ring_base` was scaled by a factor, and then `python3 tb/cold_start.py --params TABLE --ratio 8` was run (the RTL in Icarus around the model). The start is the ring's lateness at the preset voltage, N T(0, v_preset) - T_ref, worked from the table and not read from the run.

| ring_base scaled by | Start at v_preset | With capture_late = 51.4 ps | With the limit lifted to 1 ns |
|---|---|---|---|
| 1.02 | -8.0 ps | lock, 4.087 us | lock, 4.087 us |
| 1.04 | +31.0 ps | lock, 4.083 us | lock, 4.083 us |
| 1.06 | +70.1 ps | cal_fail (band 0, last count 123) | lock, 4.087 us |

The control logic in this tree still accepts code 0 down to a count of 121, so at 1.06 the model times out as F14 expects.

The logic bench on the new tt table (`signoff sim signoff/siatick.toml logic`, 25 s) passes `lock_loss_detected`, its reference 300 ps a cycle off, in 138 ns. The ring now runs past the capture limit and its windows are lost. That case had been kept in `signoff/pending` as a listed miss, and with the miss removed the bench gives 0 failures.

## Caveats

- The limit depends on where in its band the ring sits. At ss the model bench's probes ran in band 1 at 0.289 to 0.310 V, and they gave 51.4 ps against the select bench's 55.5 ps. F14's own case, code 0 near the preset voltage, was run by neither bench.
- Close to the limit the loss is gradual. The second window reads short by 5.0 ps at 56.0 ps (tt, model bench) and by 5.1 ps at 54.4 ps (ss, model bench), so the 5 ps tolerance sets the figure more than a loss of the edge does.
- The step bench fits the same table, so it runs the capture probes too, about a minute more a corner. It was not run here, and neither were the model bench at ff, `select_short` or a whole signoff run.
