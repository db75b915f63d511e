# Buffer duty-cycle distortion under mismatch

## What we saw

The first sia_buf had one-fin input devices and a taper of 1, 3, 8 and 20 fins. With a kit INVx1 driving the buffer and 4 fF on its input (20 ps edges), the buffer bench gave dcd_pct = 1.27 at tt (schematic). Once the input node was loaded to 8 fF, so that its edges (34 ps from 20% to 80%) look like a ring node at 4 GHz, the same bench gave dcd_pct = 1.86 at tt with two-fin input devices (schematic).

## Cause

Almost all of it comes from the first inverter. A threshold shift there moves the inverter's switching point, and the slow input edge turns that into a timing shift of opposite sign on the rising and falling edges. One-at-a-time shifts of 15 mV at tt moved the duty by +0.60 points (input nmos) and -0.52 points (input pmos), against 0.10 to 0.18 points for any later device. With two fins (sigma of 10.6 mV) this gives a sigma of about 0.58 points. Seeds 3 and 13 draw the two input devices at about +2 and -2.6 sigma in the harmful direction, and they set the worst case at every corner.

## Fix and what is left

The taper after the input stays near two, so the later stages see fast edges and add little. The input devices first had two fins. With the junction areas on every device (F1) that gave a worst seed of 1.979 points at ss, 0.021 points inside the row, so the input went to three fins a side. The ring's fb node carries no more load than before, because the detector's clock input now loads fb with 2 fins instead of the kit flop's 4. The duty row is met at every corner, but the 3 ps skew budget is not. More input fins or a duty-cycle corrector would be needed to get there.

| Corner | Input fins | dcd_pct | dcd_nominal_pct | skew_ps | delay_ps |
|---|---|---|---|---|---|
| tt | 2 | 1.850 | 0.001 | 4.62 | 36.4 |
| ss | 2 | 1.979 | 0.985 | 4.95 | 50.2 |
| ff | 2 | 1.627 | 0.364 | 4.07 | 26.9 |
| tt | 3 | 1.525 | 0.040 | 3.81 | 33.8 |
| ss | 3 | 1.765 | 0.964 | 4.41 | 46.6 |
| ff | 3 | 1.429 | 0.417 | 3.57 | 25.0 |

These come from the buffer bench on the schematic with junction areas, with the input trimmed to 50 % duty. Most of the ss nominal error is the first stage's switching point, which sits off mid-rail at ss and turns the slow input edge into a rise against fall shift.

## A taper that was tried and dropped

A heavy first taper (2, 10, 16 and 28 fins) slows node a on purpose, so that the switching-point drift of the first two stages over corners cancels. It cut the nominal duty error at ss from -0.95 to -0.60 points, but the second stage then picked up more mismatch and the worst seed at tt rose to 2.09 points (schematic), so it was not kept.
