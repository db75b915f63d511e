# Late start at ss: the ring lost its pulse at the first injection

## What was seen

With the fully starved stage (no always-on bypass), the loop bench at ss (0.665 V, 125 C, N = 8, band 1) started 57.0 ps late and lost a ring edge at the first injection: the second window held no fb edge, the counter fell out of step with the reference, and 23 of the run's windows were empty; nothing settled (`signoff sim signoff/siatick.toml loop --corner ss --at ratio=8`, schematic). tt and ff locked from 55.0 and 54.4 ps. The line before the op-amp V-I locked at ss from 57.7 ps.

A 30 ns rerun of the same deck with the ring's nodes saved showed why. fb fell 70 ps before the reference edge and the mux output rose after it; 50 ps later the reference edge pulled it down again. That 55 ps high pulse reached only 0.61 V at the mux output, 0.11 V (of 0.665) at the first stage, 0.48 V at the third and 0.44 V at fb, and then died: from 23.16 ns to 23.45 ns every ring node stood still until sel fell.

## Cause

A ring late by e gets a pulse of T/2 - e ahead of the injected edge (`doc/notes/select-late-ring.md`). At ss and N = 8 the band sits at the bottom of the control window (vctrl 0.256 V), where the fully starved stages run on little current and their edges take about twice their delay, so a pulse of about 2.5 stage delays loses amplitude at each stage instead of passing. The select bench at ss gives the same limit: its late starts at N = 6 (96 ps) and N = 8 (110 ps) lose their window (select bench at ss, schematic).

## Attempts

Each is the loop bench at ss, N = 8, from a start 55.6 ps late (schematic).

1. Mux devices at 4 fins instead of 2, for sharper edges at the mux output: the ring still lost its edge (start 57.6 ps, 28 empty windows, band 2).
2. Virtual-rail capacitors of 2 fF on each stage's starved nodes, to supply the switching charge: the third probe of the presets at 0.232 V already lost its first window, so no start could be set.
3. A 2-fin always-on bypass beside each 40-fin head and foot, a fifth of the bypass the line had before the op-amp V-I: the start at 56.8 ps kept every window (band 5, vctrl 0.268 V), and the error decayed 56.8, 36.3, 48.4, 35.0, 38.9, 32.5, 30.2, 26.2, 22.6, 18.8, 15.0 ps in a 44 ns run.

The bypass of attempt 3 also lifts the slow end of the line, because its current does not starve: the line bench at ff gave a lowest frequency of 3.17 GHz (code 63 at the top of the window) against the 3.0 GHz range_low row, and 3.40 GHz for code 63 at mid-rail, where the line without it gives under 3.0 (line bench at ff and ss, schematic). It was taken out again.

## Status

Not fixed. The late 10 degree start is kept as the loop bench's case, so lock_transistors and injected_error miss at ss and stand in `signoff/pending` with these three attempts. What is left to try: a bypass that scales with the V-I's fixed part rather than with device strength, so it sharpens the edges at ss without lifting the slow end at ff; or a counter that delays the injection by the width of the shortened pulse when the ring is late.
