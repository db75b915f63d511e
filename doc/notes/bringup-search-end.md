# Bring-up: the end of a search

The register map shows how a search ends but not when. STATUS.searching stays high from the start through the park and the locking phase, BAND changes only at the end of each count, and COUNT can read the same value twice in a row. So the driver's `sia_band_search` cannot return as soon as the band is known. It reads STATUS every 16 reference cycles and returns at lock, at cal_fail, or after the longest search the logic's timers allow, which is 2866 reference cycles (a bias wait of 25 + 64 clk cycles and seven counts of 128 + 64, two reference cycles each).

In a normal start the call therefore returns at lock, about 4.15 us after reset release, and the `sia_wait_lock` after it returns at once. The logic's lock timeout (1 us after injection) also falls inside the longest search, so a cal_fail seen by `sia_band_search` can be a failed search or a failed lock. A STATUS bit that is high from the park on would let the driver return the band at the park, at least one lock block (64 clk cycles, 0.256 us) before lock, and tell the two failures apart. The RTL is unchanged so far.

Figures from `make bringup N=6`, `N=7` and `N=8` (model at tt, RTL in Icarus around the model, about 4 s each):

| N | Band | Lock (us) | sia_band_search returned (us) |
|---|---|---|---|
| 6 | 24 | 4.1387 | 4.1488 |
| 7 | 17 | 4.1348 | 4.1488 |
| 8 | 11 | 4.1227 | 4.1488 |

The times are from reset release, in model time. The return time is the driver's first STATUS read after lock, so it follows the poll grid and not the lock itself. Only the tt table was run.
