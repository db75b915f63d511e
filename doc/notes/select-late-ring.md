# Late ring edges

## What was seen

With sel retired after the later of ref and fb, a ring that is early by one step plus one count or by 150 ps reads its detuning within about 3 ps at every corner run. A late ring does not. In the select bench at tt the start at N = 6 with the ring 81.0 ps late (one step plus one count is 81.9 ps there) read 68.8 ps in its first window, as it should with the on-time offset of -10.9 ps, but 59.9 ps in the second, 10 ps short, and a rerun 92.8 ps late read 54.4 ps there, 27.5 ps short. At ff the start at N = 8 with the ring 67.0 ps late read 58.6 ps and then 43.1 ps. Further out the ring's edge never reaches the window: at tt and N = 8 a ring 147 ps late launched sel after the reference had risen, and in runs by hand an fb pulse 80 ps late at tt (N = 8) and 97.5 ps late at ff (N = 6) never crossed half supply.

Runs by hand with the bench's code (schematic, 2 ps step, two windows each, errors less the ring's detuning and the on-time offset):

| Corner, N | Ring late by (ps) | Window 1 (ps) | Window 2 (ps) |
|---|---|---|---|
| tt, 8 | 31.4 / 51.5 / 61.2 / 80.3 | 0.0 / -0.4 / -1.0 / no fb edge | +2.4 / -1.1 / -5.9 / none |
| ff, 8 | 25.9 / 46.0 / 56.7 / 71.0 | 0.0 / -0.2 / -0.8 / +1.9 | +2.1 / -0.6 / -5.1 / -26.8 |
| tt, 6 | 29.8 / 47.1 / 66.7 / 77.1 | 0.0 / -0.2 / -0.7 / -1.3 | +2.4 / +1.4 / -2.8 / -7.5 |
| ff, 6 | 49.8 / 62.8 / 78.1 / 97.5 | -0.2 / -0.5 / -1.1 / no fb edge | +0.2 / -2.7 / -10.4 / none |

So a late ring reads true within 5 ps up to about 55 ps at N = 8 and about 65 ps at N = 6, at tt and ff, on the line of this tree.

## Cause

The ring itself, not the window. The injected edge leaves the mux T/2 after the launch edge less the lateness e, so the ring's own pulse behind it is only T/2 - e wide, and it shrinks further as the injected edge catches it up through four stages whose edges take 30 ps or more. At N = 8 and about 70 ps late fb peaks near 0.54 V instead of vdd (tt). fb then falls early from that peak, so the next half period starts early and the next comparison reads short, and a narrower pulse does not reach fb at all. At N = 8 and 150 ps late the fb high phase before the replaced edge ends about 16 ps after the reference rises (T is 269 ps), so there is no moment at which ref and fb are both low and no window can hold both edges.

## Attempts

Each is the select bench at tt with one change to the line (`signoff sim signoff/siatick.toml select --corner tt`, schematic). The present line fails three late starts there: N = 8 one step plus one count late (66 ps, its second window 26.5 ps short) and both 150 ps late starts (no window).

1. Mux devices at 4 fins instead of 2, for sharper edges at the mux output: four failures. The N = 8 start 75 ps late lost its fb edge in the first window, the N = 6 start 65 ps late read 5.0 ps short in its second, and neither 150 ps late start had a window.
2. A 2 fF capacitor on each stage's starved nodes, to supply the switching charge: three failures, the same starts as the present line (the N = 8 start 75 ps late lost its fb edge).
3. A 2-fin always-on bypass beside each stage's head and foot: three failures. The N = 8 start 63 ps late kept its edges but read 9.1 ps short in its second window, and neither 150 ps late start had a window. This bypass also lifts the slow end of the line past the range_low row at ff (`doc/notes/loop-ss-late-start.md`).

The 150 ps late starts are out of reach for an injected ring by construction. The ring's pulse ahead of the injected edge is T/2 - e wide, which is -25 ps at N = 8 (T = 250 ps) and 17 ps at N = 6 (T = 333 ps), so there is no pulse at N = 8, and at N = 6 a runt that the stages did not pass in any run.

## What follows

No counter can place a window around an edge that the ring does not deliver, so the late starts of the select bench at one step plus one count fail wherever that exceeds these limits: at tt with the present bank's carries (82 and 135 ps), and at ff at N = 8 (61.7 ps). The 150 ps late starts fail at every corner. The sign of the reading stays right up to the point where fb is lost, so the loop still pulls in from a late start with less gain. Keeping the loop's late start inside the limit needs the band search to end on the fast side, or the start error to be early, or a smaller step; that is a matter for the logic and the band plan.
