# Logic: lock declared at a quarter

Lock was declared at the end of a 64-cycle block with far high in at most half the samples, while the loss count (+1 for far, -3 without, lost at 32) drops a loop whose far rate is 0.5 within about 4 s on average. A loop could therefore be declared that the loss rule would drop in seconds. BLOCK_FAR_MAX is now a quarter of the block (16 of 64). The mean times to a loss, computed exactly with `logic_checks.loss_rule_mean_cycles` at 4 ns a sample, are 3.8 s at 0.5, 3.0 hours at 0.4 and about 2200 years at 0.25.

The case `far_rate_between_rules` forces far at random in 44% of reference cycles from reset (seed 5) on the tt table. The loss rule drops a loop within a day from a far rate of about 0.38, so 44% sits in the middle of 0.38 to 0.5; the case first forced 40%, which sampled 41.6% on the earlier tt table and 36% on the table regenerated with the capture limit, below the band. On the present table the logic sampled far in 250 clk cycles between injection and the lock timeout, 39.6% of them high, which the loss rule would drop in about 4.2 hours. Of the three whole blocks, the old rule would have declared all three and ours none, and the case ends in cal_fail at the lock timeout (model, `signoff sim signoff/siatick.toml logic`). With the earlier logic on a copy of the tree the same case failed with lock declared (at 40%).

Two cases load the rule with disturbance. `ripple_jitter_hold_100us` (20 ps of ripple, 2.5 ps rms and a 16 ps window) still locks and holds with far high in 6% of the cycles. `ripple_offset_jitter` (a 10 ps offset, 12.5 ps of ripple and 1.5 ps rms against a 16 ps window) leaves far high in 39% of the cycles, so it no longer locks, and it stands as a listed miss. The windows that the detector bench measures are 19.1 to 29.3 ps, so that case is wider than the design, but it marks how little room is left between the window and the disturbance.

The transistor loop bench's wrapper keeps its 8-cycle block, in which at most 2 samples may now be far. The loop bench at tt gave logic_lock_ns = 61.96 with it.
