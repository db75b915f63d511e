# Loop presets and start-up

## Presets from the line alone were 4 to 6 % off

The first loop bench found its band and start voltage from short runs of the line with kit inverters standing in for the counter, detector and buffer loads. In the whole core the ring then ran 5.6 % faster than planned at tt, so the first comparison showed -85 ps where +55.6 ps was meant. The difference is the real loads and the mux, whose pull-down is stronger while the reference is high.

## Fix

The bench keeps the line runs for the band (mid-rail) and a first vctrl, then runs the whole core with the pump off for 7.6 ns and corrects vctrl by secant, from the line's own gain at first, until the first compared window lies within 3 % of 55.6 ps, in at most four probes. The main run fails when its own first window is more than 10 % from 55.6 ps, so a start that drifted is never taken for a lock from 10 degrees. At tt, ss and ff the probes need two or three runs.

## The first windows after park

With the counter that samples park on the reference rising edge, the ring gives 7 edges instead of 8 in the first two reference cycles after park, and the windows before the first injection hold no comparison. The loop bench judges only windows after the first injection, counts the empty ones (missing_windows) and starts the lock clock at the first injection.

## Operating point

Decks with the kit cells and the TSPC nodes do not converge to a DC operating point. Every loop deck ramps both supplies from zero over 100 ps and starts with `uic`, with vctrl set by `.ic`. The op-amp V-I then needs about 2 ns to settle, which the loop spends in park before the logic injects (about 19 ns into the run).
