# One-sided pump pulses

## What was seen

In a window that holds only one edge, the old detector pumped until sel fell. The case that matters is a missing reference edge while locked: the mux holds the ring with fb high, no reference edge comes, and the counter's fallback retires sel about 0.45 ns later at tt. The pump runs down for all of that time, and at the loop's gain the next error moves by about G × 450 ps, some +80 ps. That is past what the select windows hold, so one lost reference edge can throw the loop into the state where every other window misses its fb edge (the ff false lock). This was found by reading the first loop's netlists and waveforms, not in a run of its own.

## Cause

Both flops are cleared only by each other or by sel falling. Nothing bounds a pulse that has no partner.

## Fix

A timer in sia_pfd starts when the first flop sets and clears both flops once it runs out (see Phase detector (sia_pfd), One-sided cut). It then holds them clear until sel falls, so a late partner edge after the cut is ignored rather than pumping back. The bound has to clear the largest error a window is meant to hold, one step plus one count (about 85 ps at ss), plus the overlap of the two pulses, at every corner. A first timer of four stacked one-fin devices into gate capacitance spread by 1.6 from ff to ss (109 to 178 ps), because a stack slows down like a gate at ss. A one-fin switch with a 20 kΩ resistor into the gate of a 24-fin inverter spreads by 1.35, since the resistor sets most of the time.

| Corner | Ref alone, up (ps) | fb alone, dn (ps) | Linear to (ps) |
|---|---|---|---|
| tt | 125.4 | 127.4 | 85 |
| ss | 147.1 | 150.4 | 85 |
| ff | 110.3 | 111.9 | 85 |

These are the pfd bench's `one_sided_up_ps`, `one_sided_dn_ps` and `linear_to_ps` on the schematic. The one-sided windows stay open 1.5 ns, as long as the counter's fallback holds sel since it was lengthened (see One missing reference edge), so the flops are held clear that long after the cut. `one_sided_ps` came out at 127.4, 150.4 and 111.9 ps at tt, ss and ff, as it did with windows held 0.5 ns on the same tree, and no window held a second pulse. `linear_to_ps` is the largest error tried (85 ps) up to which every window's charge is within 10 % of the line fitted near zero, so the cut leaves every error a window should hold whole. The project rows hold the pulse to at most 160 ps and the linear range to at least 85 ps.

The loop run with one reference edge dropped while locked is not built here. It belongs to the loop bench.
