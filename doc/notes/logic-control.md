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

The search is a plain successive approximation over the six band bits, from bit 5 down. Each trial code is counted and the bit is kept when the count is above 16 N, because a higher code adds capacitance and slows the ring. The search therefore ends on the last band that still runs faster than N times the reference, and a seventh count verifies it. If that band is code 0 or 63 and the verifying count lies more than 14/256 of 16 N (5.5%, 7 counts at N = 8) from the target, cal_fail and irq are set and the sequence stops. Any other end band goes on to PARK. An end band that passed this check but can't be pulled in is caught by the lock timeout.

With manual_band set, BIAS goes straight to PARK with the code in BAND, so no count runs.

Every control is registered from the next state, so they change together just after a clk edge. sia_ctr retimes park, inject and the pump enable on the reference's falling edge.

## Lock and loss of lock

The detector latches far for a whole reference cycle. It enters through a two-flop synchroniser and is sampled once a clk cycle, so the logic sees every second reference cycle.

Lock is declared at the end of a 64-cycle block in which far was high in at most 32 cycles. Once locked, a loss count rises by one for each cycle with far high and falls by three for each clean cycle, floored at zero. Lock is lost when it reaches 32, which takes 32 cycles of solid far. The blocks and the loss count are held in reset while the pump is off, so no evidence from before injection counts.

The plain rule of the plan (64 clean cycles to lock, 4 of 16 to lose) drops a healthy lock. Ripple, pump offset and 5 sigma of random jitter can reach about 26 ps at the detector while the window at ff may be only 16 ps, so far is high in a fifth to two fifths of the cycles. With far high one reference cycle in five, every 16 clk samples hold 3 or 4 high ones. Our rule treats a loop as locked while far is high in less than half the cycles and as lost only when it is high in more than three quarters of them. A loop that is really out of lock (vctrl at a rail, a wrong band) holds its error beyond the window and keeps far high nearly every cycle.

The logic bench runs both cases on the model with the tt table and replays the plain rule on the far samples that the logic saw (`signoff sim signoff/siatick.toml logic --corner tt`).

| Case | far high | Plain rule drops in 10 us | Our rule |
|---|---|---|---|
| `far_one_cycle_in_five`: far forced one reference cycle in five | 20% | 124 | held |
| `ripple_offset_jitter`: 16 ps window, 10 ps offset, 12.5 ps of 100 MHz ripple, 1.5 ps rms random (30 ps together, 26.7 ps peak error seen) | 40% | 249 | held |
| `lock_loss_detected`: 300 ps a cycle beyond the ring's reach | nearly all | | lost after 138 ns |

## Counting the ring

The count window is window_q, high for exactly the 128 cycles spent in COUNT. It crosses into cnt_clk through two flops, and the ring-side counter counts every cnt_clk edge at which the synchronised window is high, restarting at 1 on its first edge and saturating at 255. The synchronised window goes back to clk through two more flops as the busy flag. WAIT reads the 8-bit count only after busy has been seen high and then low again, so the count has been stable for at least a clk cycle. A ring that never raised busy reads 0. If busy never drops (cnt_clk stopped inside the window), WAIT reads the frozen count after 64 cycles.

## Watchdog

A heartbeat flop in clk toggles every second cycle (8 ns high, 8 ns low). The cnt_clk side synchronises it, and while the pump runs (cp_en synchronised into cnt_clk) it counts cnt_clk cycles without a heartbeat edge. After 8 such cycles (32 to 43 ns with the ring at N times the reference) it sets the watchdog flag. The flag clears lock and cp_en at the outputs and raises irq at once, without clk.

When clk returns the flag reaches clk through two flops. The logic then sets lock_lost, restarts the sequence under auto_relock (or goes to IDLE without it) and clears the flag through a handshake. The watchdog is armed only while the pump runs because the ring is then within its fine range of N times the reference, and so samples the heartbeat at least once every half period. During the search a slow band could alias the heartbeat. A reference lost during the search only stalls the sequence, and the count in progress then comes out too large.

## Registers

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 start (self-clearing, reads 0), 1 manual_band, 2 auto_relock, 4:3 ratio (N − 6), 5 keep_vctrl |
| 1 | STATUS | 0 lock, 1 lock_lost, 2 cal_fail, 3 searching, 4 bad_ratio |
| 2 | BAND | 5:0 search result, or the code used with manual_band |
| 3 | COUNT | 7:0 last count |

CTRL resets to 0x14 (N = 8, auto_relock on). A CTRL write with ratio 3 is dropped whole and sets bad_ratio. A start, or a write that changes the ratio, restarts the sequence. A restart clears cal_fail but is not counted as a loss of lock. lock_lost, cal_fail and bad_ratio are sticky and cleared by writing 1 to their bits. irq is lock_lost or cal_fail, or the watchdog flag. searching is high from the start of a sequence until lock or a failure. BAND can be written except while a count runs, and the code reaches the band output at once. rdata is a plain read of addr, and addresses 4 to 15 read 0. Bits 7:6 of every register are reserved.

## Warm start

The transistor loop bench starts from its own vctrl and band, with BIAS_WAIT shortened, and must never see the preset. Because the preset is registered from keep_vctrl as it is being written, a CTRL write with keep_vctrl that is held on the port through reset lands on the first cycle the logic runs, and the preset never rises. The bench then writes CTRL with keep_vctrl and manual_band, BAND, and CTRL with keep_vctrl, manual_band and start. The logic bench's `warm_start` case runs exactly this sequence. The internal reset is released on the second clk edge after rst_n rises, and the logic runs from the third.
