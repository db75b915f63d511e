# Supply sensitivity of the ring

The ripple row's budget takes the ring's period sensitivity S = (dT/T)/dV at the lock point: the error builds over one reference period, so 2 ns x S x 5 mV must stay under 25 ps (18 ps for the stretch), which is S under 2.5 /V (1.8 /V). The line bench prints S at the 4 GHz lock point from runs at vdd +/- 2%, with the ring, the V-I and the pump diode on the moving supply and the kit drivers on a fixed one.

## Results

Line bench, schematic, on the fully starved stage with the op-amp V-I:

| Corner | S (/V) | 2 ns x S x 5 mV (ps) |
|---|---|---|
| tt | -1.48 | 14.8 |
| ss | -1.40 | 14.0 |
| ff | -1.45 | 14.5 |
| ss at -40 C | -1.98 | 19.8 |
| ff at 125 C and 0.665 V | -1.40 | 14.0 |

The period falls as vdd rises. S is inside the stretch budget at the three corners and inside the binding one at the crossings. Without the bypass the starving current sets the sign through the V-I's fixed part, one PMOS fin with its gate at vss, whose current rises with vdd, while the swing of a fully starved stage pulls the other way.

The previous line (10-fin bypass) gave -1.87, -1.85 and -1.68 /V at tt, ss and ff.

## Where it comes from

The design review expected the always-on bypass devices to set most of S. We split it up on the first-cut stage at tt, with an ideal 3 fF load in place of the bank (exploration decks in the line's work folder, schematic):

| Change | S (/V) | k_rel (/V) |
|---|---|---|
| as built | -1.96 | 0.47 |
| mux on a fixed supply | -1.59 | |
| mux fixed, heads and feet biased from ideal vdd-referred sources | -1.57 | |
| bypass 7 to 4 fins | -1.85 | 0.99 |
| bypass 7 to 2 fins | -1.55 | 1.99 |
| no bypass, 12-fin inverter, mux fixed, ideal bias | +0.73 | |

The mux, on its own unstarved supply, gives about -0.37 of it, and the V-I almost none. The bypass does set the sign: a fully starved stage slows with a higher supply, since its swing grows while its current stays put. Between those ends S moves slowly, so trading it against k_rel is poor: a quarter of the bypass still leaves -1.55 /V at four times the k_rel. Longer or shorter bypass and inverter devices moved S by less than 0.2 /V. The final 10-fin bypass gives -1.87 /V at tt.

Reaching the stretch needs the ring's fixed part to lose its supply dependence, which means the mux and the bypass, rather than more starving.
