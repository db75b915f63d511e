# Prescaler divided by eight at the slowest band

## What was seen

The divider bench now runs the prescaler on a free-running ring, so its input has the ring's own edges: 21 ps (20 to 80 %) at code 0 and 88 ps at code 63 at tt, 33 ps and 158 ps at ss. At ss, with code 63 and vctrl at mid-rail (0.91 GHz), one prescaler output period held 8 ring periods instead of 16 (divider bench, ss, schematic). The saved waveforms showed the first stage's output toggling on every ring edge, so the first stage passed the clock through and the three stages after it divided by eight. The same stage divided correctly at code 0 and at tt, and the first bench never saw it because it drove the prescaler with 20 ps edges at every frequency.

## Cause

A TSPC stage needs its clock to pass the switching region quickly. With a 160 ps edge the stage-1 pull-up and the stage-2 and stage-3 pull-downs conduct together for long enough that the internal nodes follow the clock, and the stage runs transparent.

## Fix

sia_div2 squares up its clock with two inverters (one fin, then two fins a side) before the TSPC stages. The first inverter loads the ring node with 2 fins instead of the 8 fins of the four clock gates, and the polarity stays the same, so the logic clock still changes just after a reference rising edge. After the change the prescaler divides by 16 at both band ends at tt, ss and ff (divider bench `presc_fast_ratio` and `presc_slow_ratio`, schematic).

A 2 ps time step in the same bench, before the fix, also lost a prescaler edge at tt and then stopped with a time step too small at 16 ns. The bench runs at 1 ps.
