# Logic: code 0 and the capture limit

When every band bit is cleared the search ends on code 0, and its verifying count tells how slow that band is. A count short of 16 N leaves the ring late after each injection, by about a reference period over 16 N for every count (15.6 ps at N = 8). The select bench loses the ring's pulse behind the injected edge beyond about 55 ps at N = 8, while the model keeps correcting every window and locks. The end-band check accepted code 0 down to 14/256 of 16 N, a count of 121 at N = 8, which is 110 to 130 ps late at ss. The model would lock there and the chip would not.

Code 0 is now checked on its slow side against a capture limit of 52 ps (CAPTURE_PS in rtl/sia_ctrl.sv). Because a count c can come from a ring of just over c - 1 counts, the search accepts at most 2 counts short at N = 8 (latest start 48.0 ps) and 1 count short at N = 6 and 7 (42.6 and 36.4 ps). The table of the bound is in logic-control.md. A fast code 0 and code 63 keep the 14/256 check, and a failed end band still ends in cal_fail with no retry.

The logic bench runs four cases on the ss table, retuned so that code 0 counts a set amount at mid-rail (model, `signoff sim signoff/siatick.toml logic`):

| Case | N | Code-0 count at mid-rail | Start, model | COUNT read | Result |
|---|---|---|---|---|---|
| `code0_beyond_capture` | 8 | 122.5 | 89.8 ps late | 122 | cal_fail and irq, one search, no injection |
| `code0_inside_capture` | 8 | 126.5 | 23.7 ps late | 126 | band 0, lock at 4.083 us |
| `code0_beyond_capture_n6` | 6 | 93.5 | 53.5 ps late | 94 | cal_fail and irq, one search, no injection |
| `code0_inside_capture_n7` | 7 | 111.2 | 14.4 ps late | 111 | band 0, lock at 4.095 us |

With the logic as it was before this change (a copy of the tree with the earlier RTL and the present cases) `code0_beyond_capture` fails, because the model locks on the 89.8 ps late start.

Two tt cases had to move with the bound. `end_band_code0` had code 0 at 3.92 GHz at mid-rail, 125.4 counts and 40.8 ps late, which may read 125 and then could hide a start of 64 ps. It now runs at 3.95 GHz (126.4 counts). `end_band_out_of_reach` had code 0 at 3.82 GHz, which the search now refuses before injecting. It now runs at 3.945 GHz at mid-rail and 3.946 GHz at the pump's ceiling, 27 ps late and beyond the tt table's 25 ps window, so it still ends at the lock timeout (1.0 us after injection).

The model's side of the fix (a window past the capture limit lost) and the select bench's figure of the largest start that reads true are not part of this change. 52 ps was taken from the repair plan, below the 55 ps that the select bench showed at N = 8. It has not been rerun against a select-bench figure at N = 6 and 7.
