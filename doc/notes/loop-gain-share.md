# Pump share of the V-I

## The problem

With the injected ring's dT/dv at the lock points, the model bench reads G from 0.1071 to 0.1630 at ss and from 0.2047 to 0.3153 at ff, over the compliance window, every ratio and the bands either side of each lock band (Cf = 155 fF, pump from 9:21 of the linear part). bandwidth_high at ff is 30.51 MHz against at most 25, and the loop bench's loop_gain at ss is 0.1053 against at least 0.0956. A common scale of the gain must lie between 0.908 (loop_gain at ss) and 0.849 (bandwidth_high at ff), so no value of Cf meets both.

## Analysis

The ring's relative gain is k_rel = m (dI/dv) / I_total with dI/dv = 1 / R1 and I_total = I0 + I_lin, where I0 is the always-on fin and I_lin = vctrl / R1. G at a lock point goes as T_ref k_rel I_icp / C_f. We can draw I_icp from two currents the V-I already has:

| Source | Node | I_icp | G over the window | G over corners |
|---|---|---|---|---|
| linear part | dl | a I_lin | rises with vctrl where m holds (ff) | I0 is small at ss, so k_rel is larger there and offsets the low m |
| stage current | vbn or vbp | b I_total | flat, apart from m and T | follows m / (R1 C_f), and m is lowest at ss |

A share of the whole stage current flattens G across the window, but it gives away the corner compensation that I0 supplies. I0 is 2.7 times larger at ff than at ss, so every I0 in the pump raises G at ff against ss. The useful direction is the opposite one: a share of the linear part less a small share of I0. Less I0 lowers G most where I0 is large against I_lin, which is at ff and at the bottom of the window. So G at ff comes down further than G at ss, and too much of it collapses G at the bottom of the window.

## Variants

Model bench, schematic, `signoff sim signoff/siatick.toml model --corner C -j 1 --out build/signoff/NAME`. Each variant ran in its own copy of the tree, with the injected-ring fit (now MODEL_FIT=injected).

| Variant | Cf | ss: G, bandwidth | ff: G, bandwidth |
|---|---|---|---|
| 9:21 of I_lin (as before) | 155 fF | 0.1071 to 0.1630, 9.02 to 14.19 MHz | 0.2047 to 0.3153, 18.30 to 30.51 MHz |
| 3:13 of I_total (vbn mirror, no dl share) | 155 fF | 0.1003 to 0.1870, 8.42 to 16.54 MHz | transient failure in the ring deck (below) |
| 4:13 of I_total (vbn mirror, no dl share) | 155 fF | not run | 0.3946 to 0.6232, 40.80 to 84.74 MHz |

The 3:13 run at ff stopped in the free-running ring deck (ring_c57_v350, "Timestep too small" at node vctrl, vctrl 0.257 V). The same circuit with 4 fins ran through, so we took that one for ff. The total-share mirror widens the spread at ss (G 0.100 to 0.187 against 0.107 to 0.163) and nearly doubles G at ff, so the stage-current share is worse than the present one at both corners.

Because the ring does not see the pump, G is linear in I_icp, and we combined (with a short script outside the tree) the fitted pump curves of the two runs at each corner (the total-share run less the linear-share run gives the pump's answer to I0 alone). Over the model's own grid (9 points across the window, each ratio's band and neighbours, both pump sides), with a fins of 21 on dl and c of 13 of I0:

| a | c | G ss least | G ff greatest | ratio |
|---|---|---|---|---|
| 9 | +1 | 0.1213 | 0.4063 | 3.35 |
| 9 | 0 | 0.1071 | 0.3153 | 2.94 |
| 9 | -0.5 | 0.1000 | 0.2837 | 2.84 |
| 9 | -0.9 | 0.0943 | 0.2584 | 2.74 |
| 9 | -1 | 0.0917 | 0.2521 | 2.75 |
| 9 | -1.5 | 0.0548 | 0.2205 | 4.03 |

The least ratio is 2.74 near c/a = -0.1. Past that point the least G at ss moves from the middle of the window (N = 8, band 0, early side) to its bottom (0.3 vdd, late side) and falls fast. The ratio the bandwidth rows allow is 2.80, so taking I0 out of the pump leaves about 1 % at each end and no more. The loop bench's loop_gain at ss tightens it further, because the transistor loop at N = 8 reads 0.81 of the model's G at its lock point and that lock point (0.337 V) loses 14 % of its pump current at c/a = -0.11. With c = -1 (one PMOS fin on vbp, below) and a whole number of dl fins, taking both rows into account, a = 10 with Cf = 134 fF leaves about 0.5 % at each end, and a = 12 with Cf = 174 fF misses by 0.7 % on paper. The circuits came out differently from this estimate at ss, as the next two sections show.

## Circuit

One PMOS fin on vbp returns 1:13 of the stage current to icp, so the pump draws the dl share of I_lin less 1:13 of (I0 + I_lin). The new fin works at the same drain level as the vbp diode, since both sit one PMOS gate-source voltage below vdd, and it turns off with vbp when the block is disabled. In the ring decks icp is tied to vdd, so the fin carries nothing there.

### First try: 10:21 on dl, Cf = 134 fF

Model bench and detector bench (schematic, commands as above and `signoff sim signoff/siatick.toml pfd --corner C -j 1 --out build/signoff/NAME`):

| Corner | G | Bandwidth | Charge gain late / early (mV/ps) | lock_us |
|---|---|---|---|---|
| ss | 0.0711 to 0.2212 | 5.87 to 20.00 MHz | 0.1097 / 0.0507 | 4.10 |
| ff | 0.1116 to 0.2609 | 9.43 to 24.24 MHz | 0.1349 / 0.1234 | 4.07 |

| Corner | charge_gain | lock_window | one_sided_pulse | linear_range | offset |
|---|---|---|---|---|---|
| tt | 0.0897 mV/ps | 20.37 ps | 127.6 ps | 86 ps | -5.61 ps |
| ss | 0.0710 mV/ps | 29.25 ps | 150.4 ps | 62 ps (row at least 85) | -6.07 ps |

At ff the estimate held: bandwidth_high came down from 30.51 to 24.24 MHz. At ss it did not. The fitted early charge gain fell to 0.0507 mV/ps against 0.0766 before, the late gain rose to 0.1097 against 0.0850, and the least G (0.0711, bandwidth_low 5.87 MHz) sits on the early side. The detector bench agrees that the pump lost its balance at ss (linear_range 62 ps, where the previous circuit gives 89 ps, charge_gain 0.0761 mV/ps and offset -5.76 ps). The pump current at ss had fallen to 0.81 of its former value (0.0710 mV/ps on 134 fF against 0.0761 on 155 fF). The superposition assumes that the pump's two sides scale with I_icp alone, and with a fifth less current at ss they don't. We have not looked into the pump's sink loop itself. The loop bench at ss on this circuit (`signoff sim signoff/siatick.toml loop --corner ss --at ratio=8 -j 1`, 11.2 min wall, 667 s CPU) gave loop_gain 0.0956 (row at least 0.0956), injected_error 11.70 ps (matched -1.30 ps) and lock in 49.95 ns.

### Chosen: 12:21 on dl, Cf = 174 fF

Raising the dl share to 12 fins keeps icp at ss at about its former value (charge_gain 0.0693 mV/ps on 174 fF, that is 1.02 times the previous pump current), and the pump keeps its balance. The net share is 10.4:21 of I_lin less 1:13 of I0. The pump current reaches zero where 10.4:21 of I_lin equals 1:13 of I0, at about 0.07 V at tt and 0.09 V at ff (by hand, from I0 and R1). That is above the pump's floor with the previous share (0.033 V at ss, 0.037 V at ff), so the pump can no longer pull vctrl below about 0.09 V, which is well below the compliance window (0.2 V and up).

Model bench (schematic, `signoff sim signoff/siatick.toml model --corner C -j 1 --out build/signoff/NAME`):

| Corner | G over the window | G at the lock points (N = 6, 7, 8) | Bandwidth | Charge gain late / early (mV/ps) | lock_us | Wall / CPU |
|---|---|---|---|---|---|---|
| ss | 0.0990 to 0.1510 | 0.1286, 0.1383, 0.1196 | 8.30 to 13.06 MHz | 0.0775 / 0.0707 | 4.08 | 4.0 min / 239 s |
| ff | 0.1287 to 0.2674 | 0.1992, 0.2002, 0.1873 | 10.98 to 24.96 MHz | 0.1417 / 0.1227 | 4.07 | 4.2 min / 248 s |
| tt | 0.1166 to 0.1971 | 0.1733, 0.1622, 0.1668 | 9.88 to 17.54 MHz | 0.1013 / 0.1006 | 4.08 | 6.8 min / 403 s |

At tt the model bench also gives random jitter of 1.16 ps (1.16 ps before the change).

Both bandwidth rows are met at ss and ff, by 0.30 MHz at ss and 0.04 MHz at ff. That is far less than the 0.5 and 1.5 MHz we aimed for, and by the estimate above no member of this family gives much more.

Detector bench (schematic, `signoff sim signoff/siatick.toml pfd --corner C -j 1 --out build/signoff/NAME`, about 2 to 2.4 min a corner):

| Corner | charge_gain | lock_window | one_sided_pulse | linear_range | offset |
|---|---|---|---|---|---|
| tt | 0.0914 mV/ps | 20.37 ps | 127.6 ps | 86 ps | -5.08 ps |
| ss | 0.0693 mV/ps | 29.25 ps | 150.4 ps | 89 ps | -5.81 ps |
| ff | 0.1231 mV/ps | 19.07 ps | 112.1 ps | 85 ps | -4.05 ps |

The previous circuit gives the same lock_window, one_sided_pulse and linear_range at ff (19.07 ps, 112 ps, 85 ps, charge_gain 0.1571 mV/ps) and at ss (29.25 ps, 150.4 ps, 89 ps, charge_gain 0.0761 mV/ps), so linear_range at ff sat on its limit before this change.

The loop bench at ss and N = 8 (`signoff sim signoff/siatick.toml loop --corner ss --at ratio=8 -j 1`, schematic, 11.5 min wall, 686 s CPU) misses loop_gain:

| Circuit | loop_gain | Model G at the N = 8 lock point | Ratio | injected_error (matched) | lock_ns | power |
|---|---|---|---|---|---|---|
| 9:21, 155 fF (Model against transistors on a reference phase step, Loop gain) | 0.1053 | 0.1304 | 0.81 | not rerun here | | |
| 10:21 less 1:13, 134 fF | 0.0956 | 0.1284 | 0.74 | 11.70 ps (-1.30 ps) | 49.95 ns | 0.2585 mW |
| 12:21 less 1:13, 174 fF | 0.0917 | 0.1196 | 0.77 | 11.72 ps (-1.32 ps) | 51.95 ns | 0.2658 mW |

The transistor loop lost more than the model's lock point did, so the model's margin at the lock point does not carry over to loop_gain. injected_error misses at ss on both circuits. Most of it is the mismatch shift that the bench adds (about -10.4 ps at ss, see Pump mismatch and the detector's static offset), and the matched error is the same on both. The loop bench was not run at ff on either circuit.

## Choice and what is left

The best variant was 12:21 on dl less 1:13 of the stage current, with Cf = 174 fF. It meets both bandwidth rows of the model bench at ss, tt and ff (by 0.30 MHz at ss and 0.04 MHz at ff) and every detector row at the three corners, where the previous circuit missed bandwidth_high at ff by 5.5 MHz. It misses loop_gain at ss (0.0917 against 0.0956), which the previous circuit met. No Cf fixes that: lowering Cf by 4 % would lift loop_gain to the row and put bandwidth_high at ff over 25 MHz. The first try met loop_gain exactly, but unbalanced the pump at ss.

So the pump share alone does not re-centre the gain with margin, and neither variant went into the tree. The tree keeps 9:21 of the linear part and 155 fF, and the rows keep the model fitted to free-running rings over every charge window, under which bandwidth_low, bandwidth_high and loop_gain hold. The injected-ring fit stands as a recorded run (`make model-injected`), and its bandwidth at ff, over the 25 MHz row, is listed in signoff/pending. What is left to try:
- find why the pump's transistor gain at ss falls further than the model's when the pump current moves (0.81 of the model's G before, 0.77 now);
- the remedies of Loop gain at the crossings (Fix proposed), a pump current that tracks Cf and a V-I slope free of res_scale;
- the loop bench at ff on this circuit (loop_gain at most 0.2677), which was not run.

## A pump current that tracks Cf, estimated

The pump current today is a share of vctrl / R1, so G goes as 1 / (res_scale² cap_scale) through the pump, the ring's slope and Cf. A current of f_ref C_sc vctrl from a switched capacitor of the same kind as Cf keeps the share's rise with vctrl, which flattens G across the window, and leaves G with 1 / res_scale from the ring's slope alone. We scaled the injected-ring fit of `make model-injected` (tree of ca47787, model fitted to the schematic) by res_scale cap_scale at each corner, over the same grid as the bandwidth rows (every ratio, the lock band and its neighbours, 21 points across the window, both pump sides). This is arithmetic on the fitted tables, not a simulation of such a pump.

| Corner | G now | Bandwidth now (MHz) | G with the pump tracking Cf | Bandwidth (MHz) |
|---|---|---|---|---|
| ss | 0.1030 to 0.1684 | 8.66 to 14.72 | 0.1362 to 0.2227 | 11.67 to 20.16 |
| tt | 0.1473 to 0.2315 | 12.71 to 21.07 | 0.1473 to 0.2315 | 12.71 to 21.07 |
| ff | 0.1978 to 0.3056 | 17.61 to 29.34 | 0.1429 to 0.2208 | 12.30 to 19.95 |

The spread of G over the three corners falls from 2.97 to 1.70, against the 2.80 that the bandwidth rows allow (G of 0.0956 to 0.2677). With C_f re-centred, about 28 % would be left at each end, and the loop bench's loop_gain at ss would rise by about the same factor as the model's G there.

What stops it in the present benches is the start. A switched-capacitor resistor has no DC path, so the operating point that every pump deck starts from has no pump current, and the amplifier that holds the capacitor's node at vctrl must then slew its gate from off. With the node's capacitor five times C_sc, to keep the ripple near a tenth of vctrl, the node's pole sits near f_ref / 30 and the loop around it settles in some 60 ns, while the loop, detector and model decks start pumping within two reference cycles. So the pump's gate must be preset in each of those decks from a short run of the pump alone, as the loop decks already start the banks' switch nodes, or the reference needs a start-up path. This belongs with the V-I's supply-independent fixed current (design review, F23), which re-budgets the same gain.

### Fourth attempt: a switched-capacitor pump reference, simulated alone

We drew one in a scratch deck outside the tree: the V-I's two-pair amplifier holds a node y at vctrl through a 28-fin PMOS (l = 80 nm), a 43 fF capacitor is charged from y and emptied to ground on non-overlapping phases of a 500 MHz clock (two NOR gates), y carries 200 fF, the amplifier's gate node 200 fF, and a copy of the PMOS gives the pump's bias current. All capacitors take cap_scale. Run on its own for 400 ns from its operating point at each corner (schematic, ngspice, fixed vctrl), its current against f_ref C_sc vctrl was:

| vctrl | tt | ss | ff |
|---|---|---|---|
| 0.20 V | 0.986 | 0.976 | 0.991 |
| 0.35 V | 0.985 | 0.958 | 0.996 |
| 0.50 V | 1.020 | 1.014 | 1.025 |

So the current tracks C_sc within 4 % over the corners and the window, where vctrl / R1 moves by 1.15 either way. It settles within 1 % in about 100 ns from its operating point, where the capacitor draws nothing. Started in a deck as the pump decks start (supply ramped over 100 ps under uic), with every node of the reference set to its value at the same clock phase of a 300 ns run and the gate node's coupling to the ramping supply taken out, the current at tt and 0.35 V still read 1.38, 1.26, 0.84 and 0.97 of its final value over the 2 ns windows ending at 2.5, 4.5, 6.5 and 10.5 ns, and came within 2 % after 20 ns. The gate sets the current exponentially (weak inversion), so the 15 mV that the amplifier moves it by while its own nodes settle is a 40 % error. The loop deck pumps from its first reference cycle and the detector and model decks after two, so their figures would carry that error. We did not put the reference into sia_cp. A source follower in place of the PMOS would make the current follow y linearly, but at ss the window's top (0.465 V on 0.665 V) leaves no room for the follower and the diode that copies its current. This is the fourth attempt at the gain spread; it stays with the bias rework of F23.
