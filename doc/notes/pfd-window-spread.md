# Lock window spreads too far over corners

The first far flag sampled one detector flop's state with another kit flop, clocked by the other side's edge, through two INVxp67. Its window was that delay plus the flop's setup time, and the pfd bench gave these windows on the schematic (late and early side):

| Corner | Late (ps) | Early (ps) | Limit |
|---|---|---|---|
| tt | 21.7 | 20.6 | 16 to 30 |
| ss | 35.0 | 31.7 | 16 to 30 |
| ff | 16.1 | 15.0 | 16 to 30 |

The window moved by a factor of 2.3 from ff to ss, while the limits allow 1.9. A chain of our own inverters moves by about 1.7 over the same corners, so most of the excess came from the flop's setup time, which grows faster at ss than a gate delay.

We took the flops out of the decision. The window is now the time a one-fin stack of two NMOS devices takes to discharge the gate of a 21-fin device (see Phase detector (sia_pfd), Lock window). Loaded by gate rather than wire capacitance, that delay moves by only about 1.3 from ff to ss (two-device stack into 24 fins with an ideal input, 27.4 ps at tt, 32.3 ps at ss, 24.5 ps at ff, schematic, delay deck in the run folder).

Two effects had to be fixed on the way. With a single-fin PMOS on lead, the far latch switched only once lead was down near 0.2 V, in the slow tail of the discharge, and the window at ss grew past 36 ps while ff stayed near 25 ps. A 4-fin PMOS lifts the threshold. The latch also showed hysteresis. After a near window the discharge runs on until rstn stops it, while after a far window the latch has to flip before lead falls, so the window came out 4 to 5 ps wider after a near window. A 4-fin rstn pull-down, a 2-fin both input and a 2-fin feedback inverter bring this to about 2 ps at ff and 4 ps at ss (alternating sweeps in the run folder, schematic):

| Corner | After a far window (ps) | After a near window (ps) |
|---|---|---|
| ss | 22 to 24 | 26 to 28 |
| ff | 17 to 19 | 19 to 21 |

The bench's search mixes both histories, so window_ps can land anywhere in these brackets.

## With the own flops

The own-device flops moved the window up to 26.7 to 30 ps at tt and 36.7 ps at ss (pfd bench, schematic), past the 30 ps limit. Probed at ss, anyp rose 13 to 17 ps after the first flop's output fell, because the new timer switch hung on it too, while both took 15 ps from the second. A window is roughly the discharge of node lead plus the anyp delay less the both delay, and the two gate delays grow by about 1.8 from ff to ss against 1.47 for the discharge. Two-fin pull-ups in the anyp NAND and a one-fin timer switch made anyp clearly faster than both, so the difference now shrinks the window more at ss than at ff:

| Corner | Late (ps) | Early (ps) |
|---|---|---|
| tt | 22.78 | 22.78 |
| ss | 26.67 | 26.67 |
| ff | 18.33 | 21.67 |

The load on node lead stayed at 21 fins.
