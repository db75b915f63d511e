# Mux bench: the sel-rise window and the control voltage

## What was seen

With the counter that launches sel on fb falling, the mux bench at tt read a least output level of 0.637 of vdd inside the sel-rise window (`signoff sim signoff/siatick.toml mux --corner tt`, schematic), against 0.9 for the row. The waveform shows no dip: sel rises about 22 ps after fb falls, while out is still rising on the ring's own edge, and the window opened at 0.49 V on that edge. out then slows for a few picoseconds as sel turns on the pull-down device next to out and out shares charge with the inner node of the OAI22 half, and rises on to vdd with no fall.

## Cause

The row was written for a counter that launched sel a few gate delays after out had risen, so the window always began with out high and any fall in it was the sel and selb overlap of the design review's R7. With the earlier launch the window begins on a rising edge, and its least level is just the level at which it began.

## Fix

The bench now reads each window as its highest out level less the deepest fall from a running maximum. A clean rise reads as its top, an overlap or charge-sharing dip reads as the level out falls to, and an out that never rises fully reads as the level it reached. The same run reads 1.01 of vdd at tt (out overshoots vdd a little through the sel coupling) and the old reading 0.637.

The bench also no longer drives vctrl from an ideal source. vctrl comes from a source through 25 kOhm, the Thevenin resistance of the pump's mid-rail preset divider, with the 100 fF filter capacitor on it, as in the select bench.
