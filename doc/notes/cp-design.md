# Charge pump (sia_cp)

sia_cp mirrors the bias current that sia_vi sinks from its icp diode into an up source and a down sink, and steers each one either to vctrl or to a dump node. A unity-gain buffer holds the dump node at vctrl, so the source and sink drains never move when the pump switches and no charge is shared with vctrl. The filter capacitor Cf sits on vctrl inside the block.

The down sink is not a plain mirror. A replica branch (up source, closed switch, node r, closed switch, down sink) carries the same current as the pump. An amplifier drives the sink gates until r equals vctrl, so the down current equals the up current at the loop's present vctrl. Both amplifiers use an NMOS and a PMOS input pair in parallel, because vctrl spans 0.3 to 0.7 vdd and neither pair alone works over that range at 0.665 V. Their tails are biased from icp.

en low disconnects the source and sink gates from their bias and pulls them off. The amplifiers keep running, so the dump node stays at vctrl and the first pulse after enable is clean. preset connects vctrl through a transmission gate to a divider of two 50 kΩ resistors, which settles Cf to mid-rail in a few tens of ns.

## Gain

The loop gain is G = T_ref · k_rel · g, where g = I_cp / C_f is the change of vctrl per second of phase error. I_cp follows I_icp through the diode's fin count (nfin = 3 gives I_cp ≈ 1.9 · I_icp against the 6-fin source and sink), and C_f is the single capacitor `Cf`.

The pfd bench prints g as `charge_gain_mv_per_ps`, with its sign: positive when a late ring raises vctrl, which speeds the ring up. G must lie in 0.0956 to 0.2677. With T_ref = 2 ns and k_rel = 0.44 to 0.50 /V (the line bench's figure before the junction areas), g must lie in 0.0956 to 0.304 mV/ps, and the project row `charge_gain` holds it there. The bounds pair the largest k_rel with the smallest G and the other way round, so a gain outside them gives no G in range for any k_rel of that spread.

With Cf = 100 fF the gain was 0.250, 0.175 and 0.400 mV/ps at tt, ss and ff (pfd bench, schematic, with junction areas), and ff missed the row. The pump current follows the V-I current, which moves by 1.74 from ss to ff against the 1.35 of the resistor alone. The spread of 2.3 fits inside the row's 3.2, so Cf was raised to 155 fF to centre it:

| Corner | g (mV/ps) | I_cp (uA) | C_f (fF) |
|---|---|---|---|
| tt | 0.163 | 24.2 | 155.7 |
| ss | 0.114 | 19.2 | 178.9 |
| ff | 0.261 | 33.4 | 132.5 |

These are the pfd bench's `charge_gain_mv_per_ps`, `cp_current_ua` and `filter_cap_ff` on the schematic. Short runs of the line with its V-I (the loop bench's band search and vctrl fit, schematic) gave k_rel = 0.34 /V at tt (N = 8, band 8), 0.45 /V at ff (N = 8, band 28) and 0.47 /V at ss (N = 6, band 4; no band reaches 4 GHz at ss with the junction areas). With those, G comes to about 0.11 at tt, 0.11 at ss and 0.23 at ff. G must be checked again once the line and the V-I are final, and the model prints it at both compliance ends of each band.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| up, upb, dn, dnb | in | steering controls from sia_pfd |
| en | in | low turns both currents off |
| preset | in | high pulls vctrl to 0.5 vdd |
| icp | in | diode node, sia_vi sinks I_icp from it |
| vctrl | out | control voltage on Cf |
