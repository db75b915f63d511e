# Loop run stopped by count

The loop bench's settling run used to end at a fixed 110 ns. A loop that settled late in it had no 20 held cycles left and gave no lock figure, although it locked well inside the 150 ns of the lock rows, and a loop that settled early ran on for nothing. The run now stops by count, and it also carries the missing reference edge that the step bench ran on its own before.

## How the run stops

ngspice runs the deck in pipe mode (`ngspice -p`, commands on stdin), and `spicekit.run_paused` drives it. The deck holds its `.tran` with the run's bound as the stop time and no `.control` block. At each stop the runner writes every point so far, the bench reads the windows with `compared`, and it either gives the next stop (with `alter` lines to apply first) or ends the run. A stop that has fired stays set in ngspice, so every stop is deleted before the next. After each part the runner checks the log for errors and for the last simulated time, because an aborted ASAP7 run can end without an error code.

Stops fall three quarters into a reference cycle, where the reference is low and that cycle's window has closed. The run stops every 5 reference cycles until the windows are inside the lock tolerance, and then just as the 20th held window closes. Lock follows `measure.lock_time` as before: settled to 2 ps of the mean of the last 10 windows, with 20 windows after the lock point.

| Setting | Value |
|---|---|
| Stop interval while settling | 5 reference cycles |
| First comparison window needed by | the stop in reference cycle 15 (32.5 ns) |
| Lock held within | 95 reference cycles of the first injection (150 ns of the lock rows plus 20 held cycles) |
| Stop interval after the missing edge | 2 reference cycles |
| Windows followed after the missing edge | at most 16 |
| Recovery held | 4 windows, one reference period apart |
| Bound of the run | 258.75 ns |

A loop that has not held lock within 95 cycles makes the bench say so and exit 1, with no lock figure. The bench's `minutes` (45) is set by the bound: 258.75 ns at the slowest rate seen (7.3 ns a minute at ff) is 35.5 minutes, and the presets take about 3 more.

## The missing edge

The reference's PWL source reaches its kit buffer through a product with an enable, `Bref ref_src 0 v=v(ref_pwl)*v(ref_en)`. Every deck of the loop bench carries it, so the probes, the step run and the loop run see exactly the same reference edges. At the stop where lock has held, the enable goes low while the reference is low, and at the next stop, after the place of the next pulse and again with the reference low, it comes back. No glitch reaches the buffer, and we need no gate in the reference path.

The recovery follows the definition the step bench used: windows after the missing edge until the error stays within 16 ps of the mean of the last three windows before it, a missing window counting as outside. The run stops once 4 windows after the recovery have held and come one reference period apart (a loop thrown out of step gives longer gaps and empty windows). A recovery not seen to hold within 16 windows counts as none, and `dropout_cycles` is not printed. `dropout_worst_ps` is the largest distance in the windows followed.

Every other figure (`lock_ns`, `loop_gain`, `settled_error_ps`, `injected_error_ps`, `injected_matched_ps`, `power_mw`) is read from the windows and edges up to the stop where lock held. The power is the mean over the 10 reference cycles before that stop.

The solver retry still works: a run that stops on a time step too small is repeated whole at 0.9 of the step.

## Runs
Each row is `signoff sim signoff/siatick.toml loop --corner C --at ratio=8 -j 1` on this tree (schematic, 4 ps step), ss and ff side by side, the machine shared with other simulations. The figures before them are the CI run of 8259836, whose loop run stopped at 110 ns and whose step bench gave the dropout.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_ns | 37.96 (37.96) | 45.95 (45.95) | 27.97 (27.97) |
| loop_gain | 0.1297 (0.1301) | 0.1074 (0.1064) | 0.1582 (0.1549) |
| injected_error_ps | 6.176 (6.048) | 11.683 (11.65) | 6.272 (6.406) |
| settled_error_ps | -5.243 | -5.999 | -3.587 |
| power_mw | 0.3449 (0.345) | 0.2640 | 0.4839 |
| dropout_cycles | 8 (8) | 9 (9) | 8 (8) |
| dropout_worst_ps | 555.94 | 305.40 | 762.12 |
| Stop where lock held (ns) | 102.5 | 108.5 | 90.5 |
| Simulated (ns) | 128.5 | 138.5 | 116.5 |
| Loop run (s) | 702 | 888 | 961 |
| Bench wall time (min) | 14.3 | 18.2 | 19.5 |

Lock and the dropout are unchanged. The other figures now come from earlier windows (up to the stop where lock held instead of up to 110 ns), and at tt and ss the error still drifts by about 0.3 ps over the last 20 ns before that stop (the floating bank nodes), so the injected-cycle error moves by 0.03 to 0.13 ps and the gain by up to 2 % (ff). The windows after the missing edge read -561, then +31, +21, +13, +6 and +2 ps at tt, as in the step bench's runs.

The tt run above stopped every 5 cycles up to the lock stop. A later `make loop CORNER=tt`, with the stop just as the 20th window holds, stopped at 100.5 ns and simulated 126.5 ns (17.5 minutes of wall time on the shared machine). Its figures were the same but for injected_error_ps 6.207 and settled_error_ps -5.215, so the injected-cycle error at tt follows the stop by about 0.016 ps a ns (6.207, 6.176 and 6.048 ps for stops at 100.5, 102.5 and 110 ns). Its stderr showed each probe and every stop while it ran.

The step bench at tt (`signoff sim signoff/siatick.toml step --corner tt -j 1`) now makes one transistor loop run and took 11.7 minutes of wall and CPU time, against 19.7 in the CI run. Its figures did not move: `error_pct` 68.987, transistor peak -5.901 mV and sum -23.19 mV. The step bench was not run at ss or ff.
