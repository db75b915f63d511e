# The select retire cut the later pulse

## What was seen

The transistor loop at tt and N = 8 gave a loop gain of 0.30 from its decay, where the model fitted to the block benches gave 0.16. A rerun of that loop with the detector's up and dn saved (the bench's deck with two more nodes, schematic, 4 ps step) showed the pump charge following the difference of the two pulse widths at 0.104 mV/ps, as the detector bench has it (0.107), but the width difference moving 1.34 ps per ps of error over the decay. The dn pulse was 26.6 ps wide with fb 8 ps early and fell to 14 to 17 ps once fb came later than the reference, while up grew by the error. The characteristic had a step of about 11 ps across zero, and the loop near lock saw about 1.35 times the gain the benches measured.

## Cause

sia_pfd holds both outputs off between windows through a PMOS on sel, and disarms its flops on a clock edge once selb is high. sia_ctr retires sel 24 to 42 ps after the later of the two edges (select bench: 24 ps at ff, 31 at tt, 42 at ss), before the later pulse (about 33 ps from its flop edge to the clear) has ended, so sel cut that pulse short. The detector bench and the model's charge deck closed their windows 70 ps after the later edge, so neither saw it. With the windows closed 25 ps after the later edge, the detector bench at tt shows it on the old detector: linear to 40 ps instead of 85, a dead zone of -6.0 ps, a reset pulse of 24.6 ps and 0.117 mV/ps (pfd bench, schematic).

## Fix

The hold and the disarm now follow sel through a chain of four long-channel inverters (52 ps at tt, 71 at ss, 41 at ff for the chain alone), in series with the undelayed sel, so they release at once when a window opens and take hold only after the clear has ended the later pulse. The detector bench and the model's charge deck close their windows as long after the later edge as the counter does at each corner (31 ps at tt, 42 at ss, 24 at ff, select bench). The detector bench at tt with those windows then gives 0.1077 mV/ps, linear to 85 ps, a reset pulse of 33.1 ps and a lock window of 22.8 ps, the figures it gave with 70 ps windows (pfd bench, schematic).
