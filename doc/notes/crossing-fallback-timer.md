# Fallback timer at the crossings

## What was seen

The counter's fallback retires sel when no reference edge comes, and one missing reference edge recovers only while that delay lies between about 1.22 and 2.1 ns (see One missing reference edge). With the timer of a 1 MOhm resistor into the gate of a 16-fin NMOS, the select bench's shortest case (`make crossings`, bench `select_short`, schematic, commit 761bd75) gave:

| Crossing | Fallback (ns) |
|---|---|
| ss devices, -40 C | 1.560 |
| ff devices, 125 C, 0.665 V | 1.573 |
| ss devices, R and C x0.85 | 1.094 |
| ff devices, R and C x1.15 | 2.336 |

Both crossings of passives against transistors fell outside the window. The corners themselves gave 1.45 to 1.72 ns, because there the resistor and the devices pull the delay opposite ways: ss comes with R at 1.15, ff with R at 0.85.

## Cause

The gate on node c holds a charge that moves with the threshold. c falls from vdd to the trip point of the first timeout inverter, about half the supply, and over that swing the gate passes from strong into moderate inversion, so a low threshold (ff) stores much more charge than a high one (ss). We ran the timer alone (node c with its restore and switch devices, Rt, the capacitor and the two timeout inverters, sel stepped high, 2 ps step) at each corner and crossing with three capacitors in place of the gate:

| Timer capacitance | Fastest (ns) | Slowest (ns) | Spread |
|---|---|---|---|
| gate of 16 fins on c (the old timer) | 0.98, ss, R and C x0.85 | 2.16, ff, R and C x1.15 | 2.19 |
| ideal 1.5 fF, not scaled | 1.16, ff | 1.60, ff, 125 C, 0.665 V, R and C x1.15 | 1.38 |
| off NMOS, gate at vss, both ends on c, 32 fins | 1.22, ss, R and C x0.85 | 1.71, ff, 125 C, 0.665 V, R and C x1.15 | 1.41 |

With a fixed capacitor the spread is the resistor's 1.35 and little more, so the switches and the inverter's trip point are not the cause. The note on the missing edge guessed leakage into c; the run above shows the gate's charge instead. An ideal capacitor scaled by cap_scale would add the capacitor's own 1.35 to the resistor's, which the window does not allow either.

## Fix

The timer capacitance is now an off device, 32 fins of nmos_lvt with its gate at vss and its source and drain on c. Its overlap, fringe and junction capacitance hardly moves with the threshold or the temperature, and it does not follow cap_scale, so the delay follows the resistor alone. The resistor stays at 1 MOhm. The select bench's shortest case on the new timer (`make crossings`, schematic, circuits of commit d1e08e0):

| Crossing | Fallback (ns) |
|---|---|
| ss devices, -40 C | 1.813 |
| ff devices, 125 C, 0.665 V | 1.377 |
| ss devices, R and C x0.85 | 1.330 |
| ff devices, R and C x1.15 | 1.812 |
| ss devices, -40 C, R and C x0.85 | 1.362 |
| ff devices, 125 C, 0.665 V, R and C x1.15 | 1.893 |

Every case lies inside 1.22 to 2.1 ns, with 0.11 ns to spare at the short end and 0.21 ns at the long end. The select bench at the corners (`signoff sim signoff/siatick.toml select --corner C`, schematic, circuits of commit d1e08e0) gives 1.524 ns at tt, 1.764 ns at ss and 1.320 ns at ff, where the gate gave 1.526, 1.451 and 1.715 ns. The corners now spread like the resistor, ss slowest and ff fastest. A lost reference leaves 25, 24 and 26 ring edges in 10 ns (lost_reference asks for 20), and the bench's other rows read as before.

Where the timer is longest, the whole select bench (ff devices at 125 C and 0.665 V, R and C x1.15) gave 1.87 ns and 25 ring edges in 10 ns without reference. Where it is shortest, the step bench's missing-edge run (ss devices, R and C x0.85) recovered in 7 cycles, and at ff, where the corners' delay is now shortest (1.32 ns), in 8 (see One missing reference edge). Two project rows would keep the two ends in CI: fallback_ns of the shortest case within 1.22 to 2.1 ns at ss with R and C at 0.85, and at ff with 125 C, 0.665 V and R and C at 1.15. A trial copy of the configuration with both rows gave 1.33 and 1.89 ns in 114 s of one core.
