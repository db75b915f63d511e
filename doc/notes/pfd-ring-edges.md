# Detector set stacks held through the sel retire

## What was seen

With both inputs reaching the detector through two ring stages, the detector bench stopped at ss with far set at 0 and +3 ps of error and clear from -3 to ±15 ps, and at tt it read a linear range of 62 ps against the 85 ps the specification asks for (`signoff sim signoff/siatick.toml pfd --corner tt`, schematic, figures from Reference stages ahead of the mux and the detector). With ring-like edges the later flop sets about 33 ps (dn) and 44 ps (up) after its input at tt and about 60 ps (up) at ss, while the counter retires sel 29.6 ps after a late fb and 47.4 ps after a late reference at tt (38.4 and 54.8 at ss, select bench).

## Cause

sel sat in the set stack of each flop undelayed. When the counter retired sel while the later flop was still pulling its q low, the stack turned off halfway, the set slowed or stopped, and the later pulse ran on until the one-sided cut or ran short. The hold and the disarm outside the window already followed sel through the hold delay (see The select retire cut the later pulse); the set stack did not.

## Fix

Each set stack now has a second device on shset in parallel with the one on sel. shset is a fast inverter on the third stage of the hold-delay chain, so it rises about three slow stages after sel and falls just ahead of shd, when the hold takes over. The later flop therefore sets at full strength for the whole hold delay after sel falls (52 ps at tt, 71 at ss, 41 at ff for the chain), which covers the 60 to 73 ps the up flop takes at ss.

Holding the set stacks open that long would let a ring edge that comes soon after the retire set a flop again. After a one-sided window the bench restarts the ring 30 ps after sel falls, and the loop can do the same. The precharge of the cut timer's node tm therefore now waits for shd as well (a series pair on sel and shd, as the hold has), so late stays high and both flops stay disarmed until the hold has taken over. Edges a ring period after a paired window's later edge (250 ps) come after shd has fallen at every corner.

The fix lies in sia_pfd alone. The counter could instead retire sel about 50 ps after the later edge at tt and 65 ps at ss, but that would widen the counter's window for every block it drives.

## Results

Detector bench (`signoff sim signoff/siatick.toml pfd --corner CORNER`, schematic), before and after. The figures before are those of Reference stages ahead of the mux and the detector, with the reference stages in the bench and the old detector.

| Figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| window_ps (16 to 30) | 18.84 / 20.37 | none / 29.25 | 19.81 / 19.07 |
| window_late_ps, window_early_ps (after) | 20.37, 20.56 | 26.81, 29.25 | 19.07, 19.10 |
| charge_gain_mv_per_ps (0.0593 to 0.21) | 0.11234 / 0.10703 | none / 0.0783 | 0.15044 / 0.15538 |
| one_sided_ps (at most 160) | 127.4 / 127.7 | none / 150.5 | 112 / 112.1 |
| linear_to_ps (at least 85) | 62 / 86 | none / 89 | 85 / 85 |
| offset_ps | -3.94 / -4.32 | none / -5.08 | -3.46 / -3.38 |
| dead_zone_ps | -4.89 / -3.18 | none / -3.29 | -2.0 / -3.52 |
| reset_pulse_ps (after) | 34.2 | 46.3 | 25.5 |
| sel_lag_error_ps | 0.65 / 2.83 | none / 2.68 | / 2.31 |
| wall time (s) | 277 / 184 | 219 (stopped) / 192 | 335 / 184 |

The lock window, the charge gain, the one-sided pulse and the linear range hold at all three corners, and pump_direction is the charge gain's sign. The lock window at ss is the upper end of its bracket: far was clear at -27.47 ps and set at -29.25 ps, so the edge lies between, 0.75 ps or more inside the limit. The linear range can read no more than the largest case (85 ps planned, 85 to 89 ps at the pins), so 85 at ff says the outermost case lies within 10 % of the line.

Every up and dn pulse of the runs after the fix lies inside its window or within 100 ps of its close (a count of the pulses in the waveforms of the gain and lock-window runs at all three corners), so neither the held set stacks nor the later tm precharge let an edge after the retire pump. That includes the one-sided reference window, after which the bench restarts the ring 30 ps after sel falls.

With the old bench and the fix (first runs, same command), the figures were: tt 20.91 ps, 0.10637 mV/ps, 127.7 ps, linear to 86 ps; ss 31.51 ps (see the probes below), 0.07824 mV/ps, 150.5 ps, linear to 87 ps; ff 19.81 ps, 0.15627 mV/ps, 112.1 ps, linear to 85 ps. Their wall times were 305 s, 305 s and 432 s with two to four other simulations on the machine.

## Detector bench cost

The bench took 277 s at tt and 335 s at ff with the stages, against the 5 minutes a block bench may use at a corner. Its transient steps are almost all at the 3 ps step limit (14,814 points over 38.5 ns in the gain run at tt), so its cost follows the time simulated, and the stage chains make each step dearer. Three changes bring it down:

- The run of the stages alone that places the closes takes four cases (0, -3, +85 and -85 ps) and one warm-up cycle instead of the whole sweep. Each close is interpolated from those four within its sign. The closes then land up to about 2.8 ps from the counter's lag (sel_lag_error_ps) instead of 0.65 ps. With the set stacks held through the hold delay this moved the figures little: compare the first runs with the fix, whose closes lay within 0.65 ps of the lag, with the runs in the table above.
- fb gets one pulse a ring period ahead of the window's edge, that edge and one more pulse, instead of a train of seven from the window's edge on. The pulse ahead gives the stages the same recent edge as in the loop, and the pulse after checks that an edge after the retire sets nothing.
- The gain sweep drops the ±3 ps cases (on the run at tt the fitted gain moves from 0.10711 to 0.10695 mV/ps without them), and the lock-window runs start after one warm-up cycle instead of two. The gain run keeps two, because with one the zero-error window read a 2.42 mV step instead of 0.54 mV, as vctrl was still settling from the hold.

The lock-window probes are now planned through the errors seen at the pins. Before, they were planned as errors at the source, while the bracket they split was in errors at the pins, and the later edge lands about 2 ps late at ss, so both probes of the second round at ss fell above the edge and the bench read 31.51 ps from a bracket of 26.95 to 31.51 ps.

A coarser step with the truncation-error control tightened (trtol = 1 and a 10 ps step limit) cut the gain run's points from 13,977 to 5,098 at tt, but moved the zero-error step from 0.540 to 0.715 mV and stopped a lock-window run with a time step too small, so the 3 ps limit stays.

Per run at each corner, from the bench's own timings (the machine shared with two to five other simulations):

| Run | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| pfd_pump | 16 | 15 | 16 |
| pfd_edges | 21 | 21 | 20 |
| pfd_gain | 98 | 98 | 93 |
| pfd_window1 | 25 | 27 | 27 |
| pfd_window2 | 23 | 29 | 26 |
| whole bench, wall | 184 | 192 | 184 |

The 3 ps step limit was kept. A run of the bench as committed at half of it (1.5 ps, tt, the same decks run outside signoff on the same netlist, 287 s) moved every figure by less than 0.3 ps: window 20.37 to 20.45 ps (early side 20.56 to 20.65), gain 0.10703 to 0.10739 mV/ps, one-sided pulse 127.7 ps both, linear to 86 ps both, offset -4.32 to -4.19 ps, dead zone -3.18 to -3.38 ps and reset pulse 34.2 to 34.0 ps. Every lock-window probe gave the same far at both steps.

## Attempts

Detector, each run through the detector bench (the old bench unless said):

1. A second set device on a fast tap of the hold-delay chain, in parallel with the one on sel, and the tm precharge on sel and shd in series (the fix as committed). tt and ff held every row. At ss the bench read a lock window of 31.51 ps, the upper end of a bracket from 26.95 ps that its probes had not split (see the probes above); the bench as committed puts the edges at 26.81 and 29.25 ps.
2. One set device on an enable that is high while sel or the delayed copy is high (a NAND of selb and shdb), so that both flops set through the same stack whether or not the delayed copy has risen. tt: window 18.81 ps late and 20.87 ps early, 0.1097 mV/ps, linear to 86 ps. ss: window 21.63 ps late and 26.90 ps early, 0.08295 mV/ps, linear to 62 ps, so the outer steps fell more than 10 % below the line fitted within 27 ps. The cause of the asymmetry was not traced, and this version was dropped.

Bench, each at tt on the fixed detector:

3. The truncation-error control tightened (trtol = 1) with a 10 ps step limit: the zero-error step moved from 0.540 to 0.715 mV and the second lock-window run stopped on a time step too small.
4. One warm-up cycle in the gain run as well: the zero-error window read 2.420 mV instead of 0.540 mV and the offset moved from -4.29 to -7.01 ps, so the linear range fell to 26 ps. The gain run keeps two.

## Select bench and loop

The planted pump fault (up and down swapped at the pump) still turns the charge gain negative on the bench as committed: -0.10765 mV/ps at tt, so charge_gain and pump_direction miss while the other rows hold (the patch applied to a copy of the tree, `signoff sim signoff/siatick.toml pfd --corner tt`, 165 s).

The select bench does not hold the detector, so the fix cannot move it. At tt on this tree (`signoff sim signoff/siatick.toml select --corner tt`, schematic, 269 s wall) it gave first_error_ps 5.01, count_errors 0, lost_ref_edges 25 and detuned_failures 3, as before.

The loop at ss and N = 8 (`signoff sim signoff/siatick.toml loop --corner ss --at ratio=8`, schematic, 16.0 minutes wall, preset 196 s and loop 741 s) declares lock: the logic's lock rose at 61.96 ns, the phase settled to 2 ps at 47.95 ns with a settled error (fb less reference) of -6.09 ps, and the loop gain was 0.1062. The reference is the later edge there, by about 6 ps, which is the side on which the up flop raced the retire. The injected error was 14.20 ps against 10, of which -13.01 ps is the mismatch shift the bench adds (Mismatch in the injected-cycle error); the matched figure is -1.19 ps. The loop at ss was not run on this tree before the fix, so there is no figure before it to compare.

The loop at tt and N = 8 (same command at tt, 14.3 minutes wall, preset 97 s and loop 743 s) locks at 37.96 ns, with the logic's lock at 61.96 ns, a settled error of -5.35 ps, a loop gain of 0.1283, an injected error of 14.83 ps (matched -0.43 ps, mismatch shift -14.41 ps) and 0.3363 mW. Reference stages ahead of the mux and the detector gives 35.96 ns, -3.10 ps, 0.1231 and 0.3113 mW at tt before the fix, from a tree without the mismatch work, so these runs are not a like-for-like comparison of the fix alone.

## Open points

- The second set device turns on about three of the chain's four stages after sel rises (the chain alone takes 52 ps at tt and 71 ps at ss), and the set stack is stronger once it is on. The bench opens sel 60 ps ahead of the earlier edge and the counter about 104 ps ahead of fb, so near lock both flops set through both devices. With fb late by more than about 50 ps at ss, by this estimate, the up flop may set through one device alone. This was not run in the loop.
- The window's edge at ss lies within about 1 to 2.5 ps of the 30 ps limit (bracket 27.47 to 29.25 ps on the early side).
