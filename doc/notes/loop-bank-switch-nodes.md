# Bank switch nodes at the start of a loop run

## What was seen

Every loop deck runs under `uic`, so the switch node of each bank bit that is off (x0 to x5 in `sia_bank`, 24 of them in the core's six banks at band 12) started at 0 V. Such a node follows its ring node through the bit's capacitor and holds only where the off switch's leakage over the high half of the cycle balances its reverse conduction when the node dips below ground. That level lies well below 0 V, so after the start the nodes sank for tens of ns and pulled the ring's period and vctrl with them.

A short run of the line alone at tt, band 12 and 0.35 V (schematic) showed the lows of the off nodes drifting by -0.19 to -0.33 mV/ns from a 0 V start, by -0.16 to -0.27 mV/ns from -30 mV, and by +0.43 to +0.59 mV/ns from -80 mV.

## What was changed

`bench/loop.py` now finds each off bit's holding level before the probes: two 6 ns runs of the line alone at the band and the probes' first vctrl, with the nodes started at -20 and -80 mV, give each node's drift at the low of its ring node, and the level is where the straight line through the two drifts crosses zero. Every loop deck (probes, the loop run, the step run, and the model bench's injected ring) then starts those nodes there with `.ic`. The ring nodes start at 0 V under `uic`, so the level is the one that goes with a low ring node. The two runs take about 15 s. The levels found were -35 to -37 mV at tt (band 12), -54 to -58 mV at ss and -89 to -120 mV at ff (code 0, model bench).

## Drift before the step

The step bench's transistor run at tt, N = 8, band 12, was rerun without its phase step from vctrl = 0.3509 V, the lock point the step bench had found (scratch script around `loop.run_deck`, schematic). vctrl was sampled half a reference period after each window:

| Start of the switch nodes | Cycles 1 to 11 (mV a cycle) | Cycles 12 to 41 | Last 10 cycles | vctrl after 41 cycles |
|---|---|---|---|---|
| 0 V (before) | 0.040 | 0.018 | 0.0155 | 351.80 mV |
| holding level (after) | 0.103 | 0.0057 | 0.0037 | 352.25 mV |

With the nodes at their holding level the lock point lies about 1.3 mV higher, so the second run first settles from its start (0.23 mV in the first cycle, falling by about a fifth a cycle), which makes up its figure for cycles 1 to 11. Past that the drift is three to four times smaller. The step bench's probes start from the new lock point, so its run does not carry that settling. At ss the same start mattered little: an injected ring at 0.34 V read 31.17 ps after 29 ns from either start and within 0.7 ps of each other from the second window on.
