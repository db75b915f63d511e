# Loop gain at the crossings

## What was seen

The loop gain leaves the 8 to 25 MHz bandwidth window at both crossings of passives against transistors and with fast devices at 125 C and 0.665 V (schematic, circuits of commit d1e08e0):

| Run | Crossing | G at the lock points (N = 6 to 8) | G over the window, every ratio | Bandwidth (MHz) |
|---|---|---|---|---|
| model bench, `signoff sim signoff/siatick.toml model --corner ff --at res_scale=1.15 --at cap_scale=1.15` | ff devices, R and C x1.15 | 0.087 to 0.096 | 0.070 to 0.120 | 5.70 to 10.38 |
| model bench, `signoff sim signoff/siatick.toml model --corner ff --at temp=125 --at vdd=0.665` | ff devices, 125 C, 0.665 V | 0.227 to 0.241 | 0.192 to 0.277 | 16.97 to 26.22 |
| step bench, `signoff sim signoff/siatick.toml step --corner ss --at res_scale=0.85 --at cap_scale=0.85` | ss devices, R and C x0.85 | 0.221 to 0.245 (model) | 0.204 to 0.265 (model) | 17.94 to 25.20 (model) |

The step bench compares the model with the transistor loop on a phase step at N = 8. With ss devices and R and C at 0.85 the transistor loop decays with G = 0.344 (transistor_decay_g, 34 MHz by the bandwidth formula) against the model's 0.222, so error_pct reads 44.3 %. With ff devices and R and C at 1.15 (`signoff sim signoff/siatick.toml step --corner ff --at res_scale=1.15 --at cap_scale=1.15`) it decays with G = 0.159 (13.8 MHz) against the model's 0.086 (7.1 MHz), and error_pct reads 66.4 %. At the ff corner the two were 0.215 and 0.196 (step bench, 18.1 %). So the transistor loop is too fast at the first of these crossings and inside the window at the second, where the model, which the bandwidth rows judge, is too slow. The model also misses the transistor loop by far more than the 20 % that model_agreement allows at both crossings. The detector bench's charge_gain row holds at the two crossings of passives (0.088 and 0.140 mV/ps), because its limits were derived from the k_rel of the three corners.

## Cause

G = T_ref k_rel I_cp / C_f. The pump current is a share of the V-I's linear part, vctrl / R1, so it follows 1 / res_scale, and C_f follows cap_scale: R and C move G by 1 / (res_scale cap_scale), 1.83 from one end of their spread to the other. The starving share in k_rel is highest with slow devices. At the corners the two work against each other, because ss comes with R and C at 1.15 and ff with 0.85, and G stays within 0.105 to 0.238 (model bench at the corners, see Loop gain over the control window). At the crossings they add, and G at the lock points spans 0.087 to 0.245, a factor of 2.8, before the spread across the compliance window. Fast devices at 125 C and a low supply keep the ff corner's small R and C but lose part of the low starving share that a cold, high supply gives, so G rises there too. The window that the specification's bandwidth allows is a factor of 2.8 (0.0956 to 0.2677).

## Fix proposed

This needs a change of the loop's bias, not of one block's sizing, so it goes to review with the architecture's first remedy for the gain spread: draw the pump current from a switched-capacitor reference clocked at f_ref whose capacitor tracks C_f, so that cap_scale drops out of G. That alone leaves the resistor's 1.35 and the devices' 1.4 at the lock point, with about 1.6 across the compliance window at ff, which is still about the whole window. The V-I's slope must then stop following res_scale as well, for example with the degeneration resistor replaced by a switched-capacitor resistor at f_ref from the same capacitor, so that G is set by a ratio of capacitors and the starving share alone. Until then the rows bandwidth_low and bandwidth_high hold at the corners only.
