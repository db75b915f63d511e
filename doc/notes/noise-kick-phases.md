# Charge kicks: phases, signs and the ring's start

The random-jitter estimate reads each node's impulse sensitivity from 20 small charge kicks in one transient of the free-running ring (`bench/noise.py`). The first versions of the kick run gave sensitivities that changed by up to a factor of two from one run to the next. These are the causes we found and what the bench does now. All runs were `bench/noise.py` on the schematic at tt, at the model's 4 GHz lock point (band 12, vctrl 0.3414 V).

## Phases counted from the unkicked ring

The first version counted each kick's phase from an unkicked rising edge of fb, extrapolated with the unkicked period. The kicks move the ring by many ps in all, and the period of the short run that set the kick times (2.5 ps step) was 0.16 ps longer than the kick run's (1.25 ps step), so after 200 periods a kick landed up to 40 ps away from the phase it was booked under. The sensitivities of a stage output swing from +300 to -1200 fs per 50 aC within 20 ps, so the same kick time read very different values at 2.5 ps and at 1.25 ps (up to six times the rms apart, node by node).

The bench now takes a kick's phase from the latest rising edge of fb in the kicked run itself, runs the short period run at the kick run's step, and alternates the sign of a node's kicks so that neighbouring phases of its grid get opposite charges and the ring's phase stays near the plan.

## A ring that was still settling

The kick run first started cold and fitted each edge series (five nodes, rise and fall) with its own straight line before the first kick. With a 2 ns start the ring was still settling, and the ten fitted periods spread over 30 fs, so series drifted apart by picoseconds over the run. A kick's shift is the mean residual of the edges that follow it, and those come from different series, so the drift went straight into the shifts: the sum came out at 3.55 ps, with neighbouring phases alternating in sign like the kicks.

The kick run now starts from every node voltage of the period run at its end (4 ns, by which the period holds within 5 fs), and one period is fitted to all ten series together, each with its own offset.

## The period's slow creep

Started that way, an unkicked run of the same deck (the kicks scaled by a millionth) still shortened its period from 252.197 ps to 252.125 ps over the 50 ns of kicks, the slow settling of floating nodes such as the bank's that the step bench also sees (`doc/notes/step-bench-runs.md`). Against a period fitted before the first kick that adds up to 75 fs to every shift late in the run, which the alternating signs then turn into a sensitivity that flips sign from one phase to the next. The bench now fits a cubic in time to all residuals of the run and takes it out before the shifts are read. The kicks' alternating signs keep their own running sum from looking like such a trend.

## Where it stands

With these changes, on the kick plan of 1.094-period slots read from 0.9 periods after each kick (`bench/noise.py` on the schematic at tt, by hand through the bench's own functions, machine shared):

| Run | rj_ps | Heads and feet | Inverters | Mux, free-running |
|---|---|---|---|---|
| 50 aC, 1.25 ps step | 1.201 | 0.397 | 0.262 | 0.212 |
| 50 aC, 0.625 ps step | 1.200 | 0.395 | 0.259 | 0.211 |
| 100 aC, 1.25 ps step | 1.202 | 0.400 | 0.258 | 0.218 |
| 50 aC, every kick half a grid step later | 1.202 | 0.419 | 0.236 | 0.209 |
| the same shifts read from 0.5 periods after each kick | 1.199 | 0.391 | 0.262 | 0.212 |

Kick by kick, the half-step run's sensitivities differ from the 1.25 ps run's by 2 to 6 % of each node's rms, with the rms within 3.3 %, and the double charge's by 10 to 22 % (its own kicks move the ring's phase twice as far, 0.019 of a cycle apart at the end), with the rms within 5 %. The kick is therefore small enough, 1.25 ps is fine enough, and 20 phases a node leave about 10 % on each group of sources. The bench now reads from half a period and kicks every 0.87 periods, to save a fifth of the run; `doc/notes/noise-estimate.md` has the checks on that plan.
