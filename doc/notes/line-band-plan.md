# Delay line band plan

The ring is the injection mux and four starved stages, each stage output loaded by a 6-bit bank with a 0.22 fF unit. Code 0 must stay above 4.04 GHz at ss and code 63 below 2.97 GHz at ff, both at vctrl = 0.5 vdd. We sized the bank from the corner spread the schematic shows, not from tt.

## Corner spread

Before the 64-code sweep we ran the ring at ss and ff with one stage design and its banks at codes 0 and 63 and vctrl at 0.3, 0.5 and 0.7 vdd. These are schematic figures from the design sweeps in the line's work folder (ideal DC levels on the band bits, kit inverters as the fb load). The first run used a 0.1 fF unit.

| Run | Corner | Code | f at 0.3 / 0.5 / 0.7 vdd (GHz) |
|---|---|---|---|
| 0.1 fF unit, 6-fin bypass | ss | 0 | 4.44 / 4.87 / 5.05 |
| 0.1 fF unit, 6-fin bypass | ss | 63 | 1.60 / 1.78 / 1.85 |
| 0.1 fF unit, 6-fin bypass | ff | 0 | 8.31 / 9.23 / 9.68 |
| 0.1 fF unit, 6-fin bypass | ff | 63 | 4.07 / 4.57 / 4.82 |
| 0.22 fF unit, 6-fin bypass | ff | 31 | 3.67 / 4.13 / 4.36 |
| 0.22 fF unit, 6-fin bypass | ff | 32 | 3.45 / 3.89 / 4.11 |
| final sizes | ss | 0 | 4.36 / 4.69 / 4.86 |
| final sizes | ff | 63 | 2.44 / 2.65 / 2.78 |

Code 63 moves by 2.6 times between ss and ff, against 1.9 times at code 0, because the bank capacitors add their own 0.85 and 1.15 scaling on top of the device speed. With the 0.1 fF unit code 63 stayed at 4.57 GHz at ff, so the unit was raised to 0.22 fF. That gives a tt plan of about 1.6 to 6.6 GHz at mid-rail, wider than a tt-only estimate would suggest. In the 0.22 fF run at ff the carry from code 31 to 32 is a 0.24 GHz step inside a 0.69 GHz fine range, about 2.8 steps. The final sizes have a 7-fin bypass, which lowers the fine range to about 11% at ss.

## Line bench at tt

The full sweep (`signoff sim signoff/siatick.toml line --corner tt`, schematic) gave the figures below.

| Figure | Value |
|---|---|
| f_lowest_ghz | 1.449 |
| f_highest_ghz | 6.823 |
| mid_code0_ghz | 6.553 |
| mid_code63_ghz | 1.578 |
| overlap_steps | 0.607 (carry 7 to 8) |
| fine_steps | 1.54 (code 8) |
| least fine range | 11.3% |
| band for 4 GHz | 14, at vctrl = 0.382 V |
| krel_per_v | 0.422 |
| supply_sens_per_v | -2.00 |
| starving current per stage | 42 uA (head), 39 uA (foot) |
| icp | 16.7 uA |
| ring supply current | 114 uA |
| V-I supply current | 68 uA |

The overlap is smallest at the carries 7 to 8 and 15 to 16. The wire load on each switch's floating node does not scale with the bit, so a low bit moves less than its share and the step at a carry is up to about 3.5 ordinary steps. The fine range still covers it at tt.
