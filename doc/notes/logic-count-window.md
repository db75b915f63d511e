# Logic: count window one cycle short

The first sequencer raised the count window inside COUNT and dropped it on the cycle that left the state. The window was therefore high for 127 clk cycles (508 ns) instead of 128, and every count came out 0.8% low, one count at N = 8. Against a development parameter table that was never committed, the cold start at N = 7 ended on band 16 where band 17 counted 113.3 against 112. With the first committed tt table (`model/params_tt.toml`, from the first probe runs) the same slip passed all sixteen cases of the time, because no band happened to sit within one count of 16 N.

The window is now registered from the next state (`window_d = state_d == S_COUNT`), so it is high for exactly the 128 cycles spent in COUNT. We added the case `count_exact`, which retunes the model so that band 24 runs exactly 129 cnt_clk cycles in 256 reference cycles. Both ends of the window then fall at the same phase of cnt_clk, so a correct window reads exactly 129. With the 127-cycle window put back on a copy of the tree, the logic bench at tt (model, `signoff sim signoff/siatick.toml logic --corner tt`) fails that case: the search ends on band 23 with COUNT at 134. The present design ends on band 24 with COUNT at 129.
