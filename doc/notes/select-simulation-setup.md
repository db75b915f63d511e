# Counter decks that never started

## Cause

A deck with the ring, sia_vi, sia_ctr and the kit buffers for the controls found no operating point. ngspice spent minutes in gmin and source stepping, and with `uic` it then crawled at sub-picosecond steps (0.6 ns of transient took 130 s at tt). A deck with one kit buffer and the default sparse solver showed the same stepping. The first sia_ctr also used four kit flip-flops, whose extracted parasitics made the counter nine times as costly to simulate as the whole ring.

## Fix

The mux and select benches start from `uic` with `.ic` on the counter's mode latches, counter, timer and ring nodes and run with `.options method=trap klu abstol=1e-10`. The default current tolerance of 1 pA is below the leakage that the FinFET models carry on floating nodes, and it held the step size down. The mode flops of sia_ctr are static latches of our own transistors. The present design has 166 transistors of our own and no kit cell, and the mux and select benches drive the controls through the kit's schematic cells (spicekit.kit_schematics) instead of the extracted ones.
