# Lock window spreads too far over corners

The lock window is the delay of two INVxp67 plus the setup time of the kit flop that samples it. The bench `pfd` on the schematic gives these windows (late and early side):

| Corner | Late (ps) | Early (ps) | Range |
|---|---|---|---|
| tt | 21.7 | 20.6 | about 20 |
| ss | 35.0 | 31.7 | at most 30 |
| ff | 16.1 | 15.0 | at least 16 |

The window moves by a factor of 2.3 from ff to ss, while the range allows 1.9. A plain chain of our own 20 nm inverters moves by only 1.76 over the same corners (four-stage chain, run folder, schematic), so most of the excess comes from the flop's setup time, which grows faster at ss than a gate delay. Shrinking or stretching the chain cannot fix both ends at once. This is not fixed yet.

The planned fix takes the flop out of the timing decision. Two marker flops record the ref and fb edges for the whole window, and a cross-coupled NAND arbiter decides whether the delayed ref marker or the fb marker came first (and the reverse for the early side). An arbiter has no setup time, so the window becomes the chain delay alone. With a chain of our own 20 nm inverters centred on 21.7 ps at tt, the expected window is about 29 ps at ss and 16.3 ps at ff, which leaves about 1 ps of margin at each end.
