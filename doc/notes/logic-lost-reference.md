# Logic: reference lost during the search, and the controls' timing

The count window lives in clk, and clk stops with the reference. If the reference stopped during a count, the ring side kept counting cnt_clk through the open window until clk came back, so the count came out too large and the trial bit was kept. The search then ended on a slower band, or in cal_fail with no retry. The lock watchdog could not cover it, because it is armed only while the pump runs, when cnt_clk is close to N times the reference and samples the 8 ns heartbeat reliably.

A second watchdog now guards the windows. clk toggles a slow heartbeat every 16 cycles (64 ns), and the ring side counts cnt_clk cycles without an edge of it while its synchronised window is high. After 64 such cycles it raises a flag. The slowest band's cnt_clk (about 60 MHz at ss) still samples every level of the 64 ns heartbeat, and 64 cycles of the fastest band (about 520 MHz at ff) last about 120 ns, nearly twice the longest gap between heartbeat edges. Once clk runs again the flag crosses into clk, the count is dropped and the search starts again under auto_relock, or stops in cal_fail without it. The flag is cleared through a handshake like the lock watchdog's.

The logic bench stops the reference for 1 us inside the fourth count at tt, which tries band 12 on the way to band 11 (model, `signoff sim signoff/siatick.toml logic`):

| Case | Logic | Result |
|---|---|---|
| `reference_lost_mid_search` | present | search restarted 110 ns after the reference came back, band 11, lock 4.07 us later |
| `reference_lost_mid_search_no_relock` | present | cal_fail and irq, no injection |
| `reference_lost_mid_search` | earlier RTL, on a copy | no restart, the search kept bit 2 and ended on band 12 |

Every control to the core (band, r, park, inject, cp_en, preset) is a flop on clk registered from the next state. The bench checks in every case that calls the lock checks that none of them changes off a clk rising edge (the watchdog's asynchronous clear of cp_en with the reference stopped excepted), and `ratio_change_while_locked` checks that r, inject, cp_en and preset change on the same edge. In the core, sia_ctr retimes park and inject onto the reference's falling edge, and sia_sync now retimes cp_en, preset, r and band onto the same edge (doc/notes/core-retiming.md).
