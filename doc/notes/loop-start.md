# Loop presets and start-up

## Presets from the line alone were 4 to 6 % off

The first loop bench found its band and start voltage from short runs of the line with kit inverters standing in for the counter, detector and buffer loads. In the whole core the ring then ran 5.6 % faster than planned at tt, so the first comparison showed -85 ps where +55.6 ps was meant. The difference is the real loads and the mux, whose pull-down is stronger while the reference is high. The bench now keeps the line runs for the band search and a first vctrl, then runs the whole core for 9.4 ns with the pump off and corrects vctrl from the measured start error and the line's gain.

## The first windows after park

With the counter that samples park on the reference rising edge, the ring gives 7 edges instead of 8 in the first two reference cycles after park at tt, and two of the first four windows hold no fb edge. The loop bench judges only windows after the first injection, counts the empty ones (missing_windows) and starts the lock clock at time zero, so these cycles make lock_ns longer, never shorter.

## Operating point

Decks with the extracted kit cells and the TSPC nodes do not converge to a DC operating point. Every loop deck ramps both supplies from zero over 100 ps and starts with `uic`, with vctrl set by `.ic`.
