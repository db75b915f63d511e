# Charge pump (sia_cp)

sia_cp mirrors the bias current that sia_vi sinks from its icp diode into an up source and a down sink, and steers each one either to vctrl or to a dump node. A unity-gain buffer holds the dump node at vctrl, so the source and sink drains never move when the pump switches and no charge is shared with vctrl. The filter capacitor Cf sits on vctrl inside the block.

The down sink is not a plain mirror. A replica branch (up source, closed switch, node r, closed switch, down sink) carries the same current as the pump. An amplifier drives the sink gates until r equals vctrl, so the down current equals the up current at the loop's present vctrl. Both amplifiers use an NMOS and a PMOS input pair in parallel, because vctrl spans 0.3 to 0.7 vdd and neither pair alone works over that range at 0.665 V. Their tails are biased from icp.

en low disconnects the source and sink gates from their bias and pulls them off. The amplifiers keep running, so the dump node stays at vctrl and the first pulse after enable is clean. preset connects vctrl through a transmission gate to a divider of two 50 kΩ resistors, which settles Cf to mid-rail in a few tens of ns.

## Gain

The loop gain is G = T_ref · k_rel · I_cp / C_f. Two numbers set it:

- I_cp follows I_icp through the diode's fin count (nfin = 3 gives I_cp ≈ 1.9 · I_icp against the 6-fin source and sink).
- C_f is the single capacitor `Cf` (250 fF, scaled by cap_scale).

With 250 fF and I_cp near 24 uA at tt, G = 0.19 · k_rel, so G = 0.156 needs k_rel ≈ 0.8 /V. For another k_rel, scale Cf.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| up, upb, dn, dnb | in | steering controls from sia_pfd |
| en | in | low turns both currents off |
| preset | in | high pulls vctrl to 0.5 vdd |
| icp | in | diode node, sia_vi sinks I_icp from it |
| vctrl | out | control voltage on Cf |
