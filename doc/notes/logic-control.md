# Control logic

sia_ctrl (rtl/sia_ctrl.sv) runs on clk, the reference divided by 2 (250 MHz). It starts the loop, finds the band, judges lock from the detector's far flag and keeps four registers. A small second domain on cnt_clk (the ring divided by 16) counts the ring and watches clk.

## Sequence

After reset the sequence starts by itself with the reset ratio (N = 8). A start, a ratio write, or a loss of lock under auto_relock starts it again.

| State | Analog controls | Leaves when |
|---|---|---|
| BIAS | bias on, preset on (off with keep_vctrl), free run | BIAS_WAIT clk cycles have passed (25, 0.1 us) and the last count window has closed on the ring side |
| COUNT | as BIAS, band = trial code | 128 clk cycles (256 reference cycles) have passed |
| WAIT | as BIAS | the ring side has dropped its busy flag, so the count is stable |
| PARK | park, preset still on | one clk cycle (two reference cycles) |
| LOCKING | inject, pump on, preset off | lock is declared, or 1 us has passed (cal_fail) |
| TRACK | inject, pump on | a restart |
| IDLE | bias on, preset on (off with keep_vctrl), free run | a start |

The search is a plain successive approximation over the six band bits, from bit 5 down. Each trial code is counted and the bit is kept when the count is above 16 N, because a higher code adds capacitance and slows the ring. The search therefore ends on the last band that still runs faster than N times the reference, and a seventh count verifies it. A band that runs fast starts the ring early after injection, which the transistors always capture.

Code 0 is the exception, because when even code 0 is too slow the ring starts late, by about a reference period over 16 N for each count short (15.6 ps at N = 8). The select bench loses the ring's pulse behind the injected edge beyond about 55 ps at N = 8. A count c can come from a ring of just over c - 1 counts, so code 0 is accepted only if one count more than it is short still stays within 52 ps (CAPTURE_PS):

| N | Target (16 N) | Least code-0 count accepted | Latest start it can leave |
|---|---|---|---|
| 6 | 96 | 95 | 42.6 ps |
| 7 | 112 | 111 | 36.4 ps |
| 8 | 128 | 126 | 48.0 ps |

The latest start is T_ref (16 N - c + 1) / (c - 1). Code 63 and a code 0 that runs fast are still checked against 14/256 of 16 N (5.5%, 7 counts at N = 8). An end band that fails its check sets cal_fail and irq and stops the sequence, with no retry, because the same ring would fail the same way. Any other end band goes on to PARK. An end band that passed this check but can't be pulled in is caught by the lock timeout.

With manual_band set, BIAS goes straight to PARK with the code in BAND, so no count runs.

Every control is registered from the next state, so they change together on one clk rising edge. sia_ctr retimes park and inject on the reference's falling edge, while cp_en, preset, r and band reach the core straight.

## Lock and loss of lock

The detector latches far for a whole reference cycle. It enters through a two-flop synchroniser and is sampled once a clk cycle, so the logic sees every second reference cycle.

Lock is declared at the end of a 64-cycle block in which far was high in at most 16 cycles. Once locked, a loss count rises by one for each cycle with far high and falls by three for each clean cycle, floored at zero. Lock is lost when it reaches 32, which takes 32 cycles of solid far. The blocks and the loss count are held in reset while the pump is off, so no evidence from before injection counts.

The declare rule must sit well inside the loss rule, or a loop is declared that the loss rule later drops. With far high at random in a fraction p of the samples, the mean time for the loss count to reach 32 is (`logic_checks.loss_rule_mean_cycles`, 4 ns a sample):

| p | Mean time to a loss |
|---|---|
| 0.5 | 3.8 s |
| 0.4 | 3.0 hours |
| 0.25 | about 2200 years |

Up to the present design lock was declared at p up to one half, which the loss rule drops within seconds. At a quarter it holds for good.

The plain rule of the plan (64 clean cycles to lock, 4 of 16 to lose) drops a healthy lock. With far high one reference cycle in five, every 16 clk samples hold 3 or 4 high ones. Our rule declares a loop locked while far is high in at most a quarter of the cycles and drops it only when far is high in more than three quarters of them. A loop that is really out of lock (vctrl at a rail, a wrong band) holds its error beyond the window and keeps far high nearly every cycle.

The logic bench runs these cases on the model with the tt table and replays the plain rule on the far samples that the logic saw (`signoff sim signoff/siatick.toml logic`).

| Case | far high | Plain rule drops in 10 us | Our rule |
|---|---|---|---|
| `far_one_cycle_in_five`: far forced one reference cycle in five after lock | 20% | 124 | held |
| `ripple_jitter_hold_100us`: 16 ps window, 20 ps of 100 MHz ripple, 2.5 ps rms random | 6% | 38 (in 100 us) | held for 100 us |
| `far_rate_between_rules`: far forced at random in 40% of reference cycles from reset | 42% of the samples | | not declared, cal_fail at the lock timeout |
| `ripple_offset_jitter`: 16 ps window, 10 ps offset, 12.5 ps of 100 MHz ripple, 1.5 ps rms random (30 ps together) | 39% | | not declared (a listed miss) |
| `lock_loss_out_of_reach`: 600 ps a cycle beyond the ring's reach | nearly all | | lost after 138 ns |

## Counting the ring

The count window is window_q, high for exactly the 128 cycles spent in COUNT. It crosses into cnt_clk through two flops, and the ring-side counter counts every cnt_clk edge at which the synchronised window is high, restarting at 1 on its first edge and saturating at 255. The synchronised window goes back to clk through two more flops as the busy flag. WAIT reads the 8-bit count only after busy has been seen high and then low again, so the count has been stable for at least a clk cycle. A ring that never raised busy reads 0. If busy never drops (cnt_clk stopped inside the window), WAIT reads the frozen count after 64 cycles.

## Watchdog

A heartbeat flop in clk toggles every second cycle (8 ns high, 8 ns low). The cnt_clk side synchronises it, and while the pump runs (cp_en synchronised into cnt_clk) it counts cnt_clk cycles without a heartbeat edge. After 8 such cycles (32 to 43 ns with the ring at N times the reference) it sets the watchdog flag. The flag clears lock and cp_en at the outputs and raises irq at once, without clk.

When clk returns the flag reaches clk through two flops. The logic then sets lock_lost, restarts the sequence under auto_relock (or goes to IDLE without it) and clears the flag through a handshake. The watchdog is armed only while the pump runs because the ring is then within its fine range of N times the reference, and so samples the heartbeat at least once every half period.

During the search a slow band could alias that heartbeat, so a second watchdog guards the count windows. It watches a slower heartbeat (a toggle every 16 clk cycles, 64 ns), which even the slowest band's cnt_clk (about 60 MHz) samples at every level, and it is armed only while the synchronised window is high. After 64 cnt_clk cycles without an edge (about 120 ns at the fastest band) it raises its flag. If the reference stops inside a window, the ring side would otherwise go on counting until clk came back, and the count would come out too large. Once clk runs again the flag reaches clk through two flops, the count is dropped and the search starts again under auto_relock. Without auto_relock the search stops with cal_fail. Neither case sets lock_lost, because no lock was held.

## Ports and registers

The ports, their timing and the registers are tabled in the README. irq is lock_lost or cal_fail, or the watchdog flag.

## Warm start

The transistor loop bench starts from its own vctrl and band, with BIAS_WAIT shortened, and must never see the preset. Because the preset is registered from keep_vctrl as it is being written, a CTRL write with keep_vctrl that is held on the port through reset lands on the first cycle the logic runs, and the preset never rises. The bench then writes CTRL with keep_vctrl and manual_band, BAND, and CTRL with keep_vctrl, manual_band and start. The logic bench's `warm_start` case runs exactly this sequence. The internal reset is released on the second clk edge after rst_n rises, and the logic runs from the third.
