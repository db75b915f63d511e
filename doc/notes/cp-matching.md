# Pump current matching over the compliance window

Plain mirrors do not match. With 40 nm PMOS and NMOS mirrors and no replica, the up and down currents moved in opposite directions by about 9% between vctrl = 0.3 vdd and 0.7 vdd at tt (DC sweep in the run folder, schematic). Longer channels barely help in this kit.

We close the gap with a replica branch: a copy of the up source and its closed switch feeds a copy of the down sink, and an amplifier moves the sink gate until the replica node sits at vctrl. The down current then equals the up current at whatever vctrl the loop is at.

With 4-fin sources, sinks and switches the worst mismatch at ss was 3.3% at the bottom of the window, where the sink and its switch share only 0.2 V. Going to 6 fins took it to 1.4% at ss, 0.3% at tt and 0.2% at ff (bench `pfd` pump deck, schematic).

The sources and sinks, and their replicas, are now 12 fins at 40 nm (see cp-design.md), with the switches still at 6. The pfd bench's up_dn_mismatch_pct reads 0.49% at tt, 1.60% at ss and 0.29% at ff (schematic).
