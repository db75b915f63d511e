# Charge pump (sia_cp)

sia_cp mirrors the bias current that sia_vi sinks from its icp diode into an up source and a down sink, and steers each one either to vctrl or to a dump node. A unity-gain buffer holds the dump node at vctrl, so the source and sink drains never move when the pump switches and no charge is shared with vctrl. The filter capacitor Cf sits on vctrl inside the block.

The down sink is not a plain mirror. A replica branch (up source, closed switch, node r, closed switch, down sink) carries the same current as the pump. An amplifier drives the sink gates until r equals vctrl, so the down current equals the up current at the loop's present vctrl. Both amplifiers use an NMOS and a PMOS input pair in parallel, because vctrl spans 0.3 to 0.7 vdd and neither pair alone works over that range at 0.665 V. Their tails are biased from icp.

en low disconnects the source and sink gates from their bias and pulls them off. The amplifiers keep running, so the dump node stays at vctrl and the first pulse after enable is clean. preset connects vctrl through a transmission gate to a divider of two 50 kΩ resistors, which settles Cf to mid-rail in a few tens of ns.

## Gain

The loop gain is G = T_ref · k_rel · g, where g = I_cp / C_f is the change of vctrl per second of phase error. The up source and down sink have 12 fins against the 6-fin bias diode, so I_cp is about 2.0 · I_icp (the bench's cp_per_icp reads 1.996 to 2.001), and C_f is the single capacitor `Cf`. I_icp is the V-I's share of its linear part alone (see vi-gain.md), and the share, not Cf, is the gain knob. The sources were 6 fins against a 3-fin diode; at 12 fins they stay saturated with the 0.2 V left at the top of the window, where the ss pump current had fallen to 1.15 times its mid-rail value against the V-I's 1.4.

The pfd bench prints g as `charge_gain_mv_per_ps`, with its sign: positive when a late ring raises vctrl, which speeds the ring up. G must lie in 0.0956 to 0.2677. With T_ref = 2 ns and k_rel = 0.638 to 0.806 /V (line bench, schematic, the 4 GHz lock point and the two a search can leave, at tt, ss and ff), g must lie in 0.0593 to 0.210 mV/ps, and the project row `charge_gain` holds it there. The bounds pair the largest k_rel with the smallest G and the other way round, so a gain outside them gives no G in range for any k_rel of that spread.

| Corner | g (mV/ps) | I_cp (uA) | C_f (fF) | Wall time (s) |
|---|---|---|---|---|
| tt | 0.1065 | 15.8 | 155.7 | 190 |
| ss | 0.0800 | 13.4 | 178.9 | 192 |
| ff | 0.1519 | 19.5 | 132.4 | 195 |

These are the pfd bench's `charge_gain_mv_per_ps`, `cp_current_ua` and `filter_cap_ff` on the schematic (`signoff sim signoff/siatick.toml pfd --corner C`, three corners side by side on a shared machine). The model bench takes G from them over the whole window, 0.105 to 0.244 over the three corners.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| up, upb, dn, dnb | in | steering controls from sia_pfd |
| en | in | low turns both currents off |
| preset | in | high pulls vctrl to 0.5 vdd |
| icp | in | diode node, sia_vi sinks I_icp from it |
| vctrl | out | control voltage on Cf |
