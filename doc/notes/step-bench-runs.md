# Step bench: runs from the loop's own lock point

## What was seen

The step bench ran the phase step and the missing reference edge in one transistor run of 177 ns. It started at the model's static offset, a few ps from where the transistor loop settles, and waited 24 cycles before the step. The run took about 18 core-minutes at each corner in the CI run of b084c9b, over the 15 minutes a transistor loop run may take.

## What was changed

The bench now makes two runs, the phase step (the step 12 cycles after the first injection, then its 30 cycles, 91 ns) and the missing edge (one reference pulse left out 4 cycles after the first injection, then 16 windows, 47 ns). Both start at the loop's own lock point, so a few cycles before each event are enough. The missing edge was followed for 30 windows in the first CI run of this bench (commit dcbcd52) and came back within 8, 9 and 8 windows at tt, ss and ff, so 16 windows see a recovery hold. A later recovery now counts as none, which is stricter than the dropout_recovery row.

We tried to release park earlier at tt and ff, where the V-I settles within 1.4 ns, to save a reference cycle in every probe and run. A release at 1.7 ns left the counter unparked, because the counter takes park only on a reference falling edge and the first one comes at 2 ns, so the probe's injection still came at 5 ns and its second window was missing. The release stays at 2.5 ns at every corner.

The lock point is found by probes of the whole core with the pump on. A probe's window moves vctrl by the pump's charge gain times its distance from the lock point, so each probe gives an estimate of the lock error, and the next probe is set there. We read the second window of each probe, because the first window after the park reads a few ps early against the windows that follow. In the first run started this way at tt, from a lock point read in the first window, the first window read -9.2 ps and the second -5.3 ps, with vctrl moved by 0.04 mV between them. The first probe starts from the line alone, which runs about 45 ps a reference cycle away from the loaded core at tt and ff, so three probes were needed at both.

The step's baseline is the exponential that vctrl follows after every window before the step, from the last stretch that settles one way (at ss the sample after the first window still carries that window's kick the other way). At tt vctrl still rises by about 0.05 mV a cycle there (the floating bank nodes, `doc/notes/model-agreement.md`), so the baseline's noise floor is set at 0.2 % of the step's peak, well under that drift.

## What it costs in accuracy

The 30-cycle sum depends on the samples the baseline is fitted to. For the phase-step runs of the first tt and ff runs of the new bench (`signoff sim signoff/siatick.toml step --corner tt`, schematic), reread with fits to the last 8, 10 and 11 samples before the step, the transistor side gave:

| Corner | Peak (mV) | 30-cycle sum (mV) |
|---|---|---|
| tt | -5.38 to -5.39 | -30.0, -29.4, -32.7 |
| ff | -7.87 to -7.89 | -35.8, -36.0, -36.6 |

So the transistor sum carries about 10 % of uncertainty at tt, where vctrl drifts, and about 2 % at ff, where it is flat. The bench fits all 11 samples. The old run gave -28.0 mV at tt and -36.1 mV at ff.

## The missing edge moved to the loop bench

The missing reference edge now runs in the loop bench's own run, after its 20 held cycles (see Loop run stopped by count), so the step bench makes one transistor loop run at each corner: its fit, its probes and the phase step. This saves the 47 ns dropout run, about 4 to 5 core-minutes a corner.
