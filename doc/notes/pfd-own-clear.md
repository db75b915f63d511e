# Ending the detector's window with its own clear

sia_ctr retires sel through a NAND of ref and fb, so sel falls 27 to 48 ps after the later edge at tt and 35 to 53 ps at ss (as the detector bench places it from the select bench), while the later flop's output rises 29 to 40 ps (tt) and 38 to 53 ps (ss) after that edge and the clear ends both pulses 69 to 73 ps (tt) and 92 to 97 ps (ss) after it (detector bench, gain run, every paired window, schematic). sel therefore falls before the later flop has set, and sia_pfd carries 17 devices that keep the set, the hold and the disarm working for the hold delay after sel falls (see Detector set stacks held through the sel retire):

| Group | Devices |
|---|---|
| Hold-delay chain and its fast tap (sd1 to sd4, shset) | 10 |
| Set devices on shset beside the ones on sel | 2 |
| Third disarm devices on shdb | 2 |
| Hold pull-ups on shd in series with sel | 2 |
| tm precharge device on shd | 1 |

The design review (F27) proposed to end the window with the detector's own clear and to retire sel from it. We weighed that change with a prototype of the detector and with the counter's retire delayed in the select bench. We do not take it.

## The change considered

The detector drops the 17 devices. sel then drives the hold pull-ups, the disarm stacks (two in series) and the tm precharge directly, and the block has 75 devices. The counter retires sel from a new detector output, `both` (both flops set). It cannot take rstn or cut, because they also fire on the one-sided cut, which would retire sel about 130 ps after a lone edge instead of after the 1.22 to 2.1 ns fallback that a missing reference edge needs. The ref and fb NAND has to stay for windows in which pfd_en is low, because then no flop sets and no clear comes. The first window after park is such a window, and without the NAND it would hold the ring for the whole fallback. The retire gate becomes hold_n and (both, or ref and fb with pfd_en low), about four devices more than the present NAND, and the detector's `both` node gets a port and a wire to the counter.

The cut timer and the disarm stacks stay. The timer bounds a one-sided pulse (at most 160 ps) while the counter's fallback holds sel for 1.22 to 2.1 ns, and the disarm stacks cover a clock that is already high when sel rises, which the retire does not touch. The finding's count of about 55 devices needs them to go as well, so the detector lands at 75 and the core at about 11 to 13 devices fewer than today.

## Detector prototype

The prototype is sia_pfd without the 17 devices, in a scratch copy of the tree. In the same copy the detector bench's sel lags were set to the close that a retire from `both` would give, the clear above plus about 10 ps for the counter's selb latch and sel inverter: 80 ps after a later fb and 81 ps after a later reference at tt, 103 and 105 ps at ss. In every paired window of those runs sel fell 4 to 11 ps after the clear, so the closes stand for a retire taken from the clear.

Detector bench, `signoff sim signoff/siatick.toml pfd --corner C -j 1` (schematic):

| Figure | tt, now | tt, prototype | ss, now | ss, prototype | ss, now with the late closes |
|---|---|---|---|---|---|
| window_ps (16 to 30) | 24.33 | 20.41 | 29.62 | 26.83 | 29.64 |
| window_late_ps, window_early_ps | 24.01, 24.33 | 20.41, 24.35 | 26.82, 29.62 | 26.83, 25.62 | 26.84, 29.64 |
| charge_gain_mv_per_ps (0.0593 to 0.21) | 0.10825 | 0.11066 | 0.07534 | 0.07934 | 0.07577 |
| one_sided_ps (at most 160) | 127.5 | 127.3 | 150.5 | 150.3 | 150.5 |
| linear_to_ps (at least 85) | 87 | 87 | 89 | **62** | 89 |
| offset_ps | -4.50 | -4.35 | -5.46 | -5.49 | -5.70 |
| dead_zone_ps | -2.03 | -2.73 | -3.06 | -4.87 | -3.36 |
| reset_pulse_ps | 33.6 | 33.9 | 45.1 | 44.5 | 44.4 |
| wall time, user CPU | 1:14, 74 s | 1:11, 71 s | 1:14, 74 s | 1:12, 72 s | 1:14, 75 s |

The prototype holds every detector row at tt. At ss it misses linear_range: its gain near zero is 5 % higher than today's, so the -85 ps window lies 12 % below the fitted line, where the present detector's lies 9 % below it. The last column is the present detector with the same late closes, which keeps 89 ps, so the loss comes from the removed devices and not from the later close. A second prototype with the remaining set device on sel at 10 fins (the strength of the pair it replaces) gave the same 62 ps at ss (0.07887 mV/ps, window 26.82 ps). We did not trace the cause further.

The same prototype with today's closes (the bench as committed, tt) stopped with far not monotonic in the error (set at 8.4 ps, clear at 15.9 ps). There sel ended the later pulse 55 to 59 ps after a later fb instead of the clear at about 70 ps. So the 17 devices are exactly what the present retire needs.

The offset moves by less than 0.2 ps at either corner. The two set devices on shset are the only removed devices in the comparing path, so we expect little change in the mismatch spread, but the seeded offsets (MISMATCH_SEEDS) were not run.

## Retire against the ring

While sel is high the mux passes the reference, and the ring's fb falls about half a ring period after the injected edge. A retire that comes after that fall holds the mux output against the ring. The select bench shows how much room there is (`signoff sim signoff/siatick.toml select --corner C -j 1` on this tree, schematic, N = 8):

| Start | fb falls after the later edge, tt (ps) | fb falls after the later edge, ss (ps) |
|---|---|---|
| On time | 100.9 | 103.3 |
| Early by one step plus one count (reference later) | 114.9 | 109.9 |
| Late capture probes, 39.7 to 60.2 ps late at the pins | not read | 79.7 to 40.3 |

A retire from the clear would come about 80 ps after the later edge at tt and 103 to 105 ps at ss, which at ss is past fb's fall for a ring on time. To measure this, a second scratch copy delays the counter's retire (the NAND's output through two long-channel inverters, about 40 ps more at tt and 56 to 57 ps more at ss), with the injection rig's tail 0.1 ns longer so that every late close still falls inside the run:

| Figure | tt, now | tt, retire delayed | ss, now | ss, retire delayed |
|---|---|---|---|---|
| sel_fall_after_fb_ps | 29.9 | 70.05 | 38.53 | 95.89 |
| sel_fall_after_ref_ps | 47.67 | 87.97 | 55.48 | 111.6 |
| first_error_ps (at most 100) | 5.034 | 4.992 | 5.435 | 5.458 |
| count_errors (0) | 0 | 0 | 0 | 0 |
| lost_ref_edges (at least 20) | 25 | 25 | 25 | 25 |
| fallback_ns | 1.524 | 1.526 | 1.764 | 1.768 |
| late_capture_ps (at least 52) | 53.95 | 61.10 | 55.28 | **26.88** |
| detuned_failures (0, pending) | 3 | 3 | 4 | 4 |
| wall time, user CPU | 2:22, 142 s | 2:28, 147 s | 2:38, 158 s | 2:44, 164 s |

At tt the later retire even helps the late ring, probably because the mux keeps the runt pulse's early fall out of the ring, and every probe up to 61 ps read true. At ss the N = 8 probes 32.6 and 43.5 ps late read 5.2 and 8.2 ps off in their second window, where sel fell 0.2 to 24 ps after fb. The on-time start at ss kept only 10.3 ps between the retire and fb's fall. The delayed retire is still about 7 ps earlier than a retire from the clear after a late fb, so the real change would do worse. The late_capture floor (52 ps) is what the band search leaves at ss and N = 8 (see Capture limit of a late ring), so the change breaks the select rows at ss. The loop near lock would run with about 10 ps of room at ss, and the loop bench was not run.

## What each part would need

| Part | Effect or work |
|---|---|
| Lock window | The far latch is unchanged. 20.41 ps at tt and 26.83 ps at ss in the prototype. |
| One-sided cut | The timer stays. tm no longer waits for the hold delay. |
| Linear range, charge gain | 62 ps at ss in the prototype, a miss. Gain 2 % higher at tt and 5 % at ss. |
| Offset | Within 0.2 ps. Seeds not run. |
| Counter fallback | The timer is unchanged (1.526 and 1.768 ns with the delayed retire). A window whose clear never comes (a half-set flop, a runt fb) waits for the fallback instead of retiring about 30 ps after the later edge. |
| Loop CPU | About 11 to 13 devices fewer in every loop deck. By the 86 retiming devices, which added about 0.9 minute to a 6-minute loop run (Simulation cost), that saves about 0.1 minute a run and under 1 core-minute a CI run. |
| Detector bench | sel's close would come from the detector through a counter stand-in, and the edge plan, the close corrections and sel_lag_error_ps go. |
| Select, select_short, mux and ripple benches | They hold sia_ctr without sia_pfd, so each would need the detector and its enable to retire sel at all. |
| Loop, step and model benches | sia_core's new net. The model's charge deck closes at the counter's lag and would close from the clear, and the model tables and the mismatch seed table would be made again. |

## Decision

We keep the present detector and counter. The change saves 17 detector devices, not about 37. It moves the counter's window onto the detector's set time, which is what fails at ss: late_capture falls from 55.28 to 26.88 ps with a retire that is still earlier than the clear would give, and the stripped detector misses linear_range at ss. It also makes the select and mux benches depend on the detector. The hold chain and the set devices on shset stay, and the race they cover is described in Detector set stacks held through the sel retire.

## What was run

All runs are schematic, one at a time or two at once on a shared machine, with the wall and user CPU times above. The scratch copies ran the same `signoff sim` commands as this tree. The prototype ran at tt and ss only, and ff was not run. The control prototype with today's closes ran 0:54 (54 s) and the 10-fin prototype 1:11 (71 s), both as above. A first delayed-retire select run at tt through four long-channel inverters (about 62 ps more) stopped in 0:30 because its last window closed after the run's end. It is not in the table. The scratch copies were not committed. The mismatch seeds, the mux, ripple, loop, step and model benches were not run with either change.
