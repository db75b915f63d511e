# Buffer skew and duty-cycle distortion under mismatch

sia_buf is now two inverters: an input stage of 8 nmos and 9 pmos fins on the ring's fb node, and an output stage of 64 and 76 fins into the 20 fF load. Its input capacitance is 0.99 fF at tt, against 0.35 fF for the four-stage chain it replaces. Both buffer rows are met at every corner:

| Corner | skew_ps | dcd_pct | dcd_nominal_pct | delay_ps | Wall time (s) |
|---|---|---|---|---|---|
| tt | 2.318 | 0.927 | 0.027 | 28.4 | 94 |
| ss | 2.024 | 0.810 | 0.173 | 34.3 | 93 |
| ff | 2.703 | 1.081 | 0.242 | 23.8 | 90 |

These come from the buffer bench on the schematic (`signoff sim signoff/siatick.toml buffer --corner C -j 1`, one corner at a time on a shared machine). The worst seed is 13 at every corner, and ff keeps 0.30 ps of the 3 ps row. A run at ff with a 0.25 ps step gave the same nominal skew (-0.605 against -0.604 ps) and seed 13 (2.705 against 2.703 ps). With every wire load doubled (`--at cwire=0.3e-15`) ff gives 2.681 ps and 1.073 points. The buffer draws 70 uW at tt and 4 GHz (54 uW before), from a run of the bench's nominal deck with the buffer on its own supply.

## Where the skew comes from

A threshold shift in the input stage moves its switching point, and the slow edge on fb turns that into a delay shift of opposite sign on the rising and falling edges. One-at-a-time shifts of 15 mV on the old chain (3, 4, 9 and 20 fins) moved the skew by -1.52 ps (input nmos) and +1.31 ps (input pmos) at tt, and by 0.27 to 0.48 ps for any later device. Seeds 3 and 13 draw the input nmos at +2.0 and +1.8 sigma and the input pmos at -2.6 and -3.1 sigma, which together is a 3.2 to 3.4 sigma skew, so they set the worst case and the input stage must be sized for them.

The nominal skew also drifts over corners. The input stage's switching point sits higher at ss than at ff relative to mid-rail, worth about 1.9 ps of skew between the two with a lightly loaded input stage. An ideal symmetric 30 ps input edge shows the same drift, so it belongs to the devices and not to the driver. An output stage with equal fin counts adds 2 ps more, because its pull-up is the weak edge at ss.

## The bench's input edge

The bench drives the buffer from a kit inverter loaded to look like the ring's fb node. One load of 8 fF gave 44/35 ps edges (20% to 80%, rise/fall) at tt, 67/49 ps at ss and 30/26 ps at ff. The line bench's run at the 4 GHz band shows fb at 32/29 ps at tt, 31/28 ps at ss and 33/30 ps at ff (`signoff sim signoff/siatick.toml line --corner C`, file lock_mid.txt), because the loop picks the band that runs at 4 GHz and the locked ring's edges hardly move over corners. The load is now set per corner (6.0, 3.7 and 9.1 fF) so that the mean of the rising and falling edge times matches fb with the old chain in place. This makes the ss input edge twice as fast as before and the ff edge slightly slower. The kit inverter's rising edge stays slower than its falling edge (36/28 ps at tt, 37/26 ps at ss), more so than fb's. With the chosen buffer and the old 8 fF load at every corner the bench gives a skew of 2.95 ps at tt, 2.90 ps at ss and 2.38 ps at ff (dcd_pct 1.18, 1.16 and 0.95), still inside the row.

## Load on the ring

The ring's fourth stage drives fb, and the tight end of the band plan is code 0 at mid-rail at ss, which must stay above 4.031 GHz. Line runs at that point, with the buffer itself on fb in place of the line bench's INVx1 stand-in, gave:

| Buffer on fb | Input capacitance (fF) | Code 0 at mid-rail, ss (GHz) |
|---|---|---|
| INVx1 stand-in | | 4.180 |
| 3/3, 4/4, 9/9, 20/20 | 0.35 | 4.184 |
| 6/6 and a taper of 2 | 0.70 | 4.132 |
| 8/8 and a taper of 2 | 0.93 | 4.097 |
| 8/9, 64/76 (chosen) | 0.99 | 4.103 |
| 10/10 and a taper of 2 | 1.16 | 4.063 |
| 12/12 and a taper of 2 | 1.40 | 4.027 |

The line bench still loads fb with an INVx1 in place of the buffer. An INVx2 there gives 4.122 GHz and an INVx3 4.066 GHz, so neither kit cell stands in for the new buffer, and the buffer itself with its 20 fF load is the faithful load. Each input fin pair costs about 0.4% of the ring's speed at ss. We stopped at 8 fins, which leaves code 0 at ss 1.8% above its row. At ff, where the other end binds, the chosen buffer moves the lowest frequency from 2.520 to 2.499 GHz and code 63 at mid-rail from 2.814 to 2.791 GHz, both further inside their rows. The input capacitance is the charge drawn from an ideal 35 ps ramp over one edge, divided by vdd, at tt with the output loaded by 20 fF.

## Attempts

The attempts below used the bench's deck and seeds in exploration scripts that are not kept in the tree. Where the table says predicted, the worst seed comes from one-at-a-time threshold shifts of 15 mV on every device, added linearly for each seed's draws. That prediction gave 3.80 ps for the old chain at tt against 3.813 ps from the bench, and 2.28, 1.99 and 2.68 ps for the chosen buffer against 2.32, 2.02 and 2.70 ps. Every row is schematic.

| # | Fins (nmos/pmos per stage) | Cin (fF) | Input load | skew_ps tt / ss / ff | dcd_pct tt / ss / ff | Nominal skew tt / ss / ff (ps) |
|---|---|---|---|---|---|---|
| 0 | 3/3, 4/4, 9/9, 20/20 | 0.35 | 8 fF | 3.81 / 4.41 / 3.57 (bench) | 1.53 / 1.77 / 1.43 | -0.10 / +2.41 / -1.04 |
| 0b | same | 0.35 | per corner | ss 3.96 (predicted) | not run | +0.28 / +2.73 / -1.27 |
| 1 | 8/8, 16/16, 32/32, 64/72 | 0.93 | per corner | 3.26 / 2.19 / 4.00 (predicted) | not run | -1.28 / -0.14 / -2.08 |
| 2 | 8/8, 96/96 | not measured | per corner | 2.87 / 3.35 / 2.82 (predicted) | not run | -0.43 / -0.61 / -0.56 |
| 3 | 8/9, 48/56 | 0.99 | per corner | 2.24 / 1.66 / 2.83 (bench) | 0.90 / 0.66 / 1.13 | -0.09 / +0.79 / -0.81 |
| 4 | 9/10, 54/63 | 1.11 | per corner | 2.28 / 1.59 / 2.86 (predicted) | not run | -0.24 / +0.61 / -0.93 |
| 5 | 8/9, 64/76 | 0.99 | per corner | 2.32 / 2.02 / 2.70 (bench) | 0.93 / 0.81 / 1.08 | -0.07 / +0.43 / -0.60 |
| 5b | same as 5 | 0.99 | 8 fF | 2.95 / 2.90 / 2.38 (bench deck) | 1.18 / 1.16 / 0.95 | -0.20 / +1.18 / -0.46 |

Attempt 1 keeps every stage light (a taper of 2), which gives the least mismatch sensitivity in the input stage but leaves the whole 1.9 ps of drift. Attempt 2 loads node a so heavily that the output stage sees edges as slow as fb and cancels the drift, but the input stage's drive strength then sets the delay of node a, and its mismatch sensitivity rose by 40%. Attempt 3 sits between them with a fanout of about 6. Its output stage is pmos-heavy, which takes back part of the drift, and the extra pmos fin in the input stage centres the nominal skew between ss and ff. Attempt 4 scales attempt 3 up by one fin a side in the input stage. Its lower pmos ratio moved the ff nominal skew out by 0.13 ps, which ate the mismatch gain, and it takes code 0 at ss down to 4.084 GHz. Attempt 5 raises the fanout to about 8 with a pmos-heavier output stage, which narrows the nominal skew's spread from ss to ff from 1.6 to 1.0 ps for a 5% rise in the input stage's mismatch sensitivity. Neither the output stage's pmos count nor the input stage's ratio removes the rest of the drift (scans from 48/52 to 64/80 and 8/8 to 8/10 kept 0.4 to 1.9 ps between ss and ff, and the flattest ones sat 1.5 ps off zero).

## What is left

The margin at ff is 0.30 ps. More input fins would buy more at about 0.4% of the ring's speed at ss per fin pair, which the band plan at code 0 cannot spare. Code 63 at ff keeps 6% against its row, so raising the stage current by about 1% would share that margin and make room for 10 input fins, or a duty-cycle corrector would take the skew out altogether.

## The buffer on the line bench

The line bench loads fb with a kit inverter standing in for the buffer, which is lighter than the new input stage. With sia_buf itself on fb and its 20 fF load, code 0 at mid-rail at ss read 4.103 GHz (4.180 with the stand-in) against the 4.031 GHz row, and the highest band 4.494 GHz (`signoff sim signoff/siatick.toml line --corner ss`, schematic, 3.7 minutes). In the CI run of 052e770 the same bench stopped at ff on code 4 at the top of the window ("timestep too small"), so the stand-in is back until the line bench's runs carry the solver retries that the injection rig has. The stand-in leaves code 0 at ss about 1.8 % faster than the real load would.
