# Pump mismatch and the detector's static offset

## What set the offset

The fixed-seed runs of `doc/notes/mismatch-runs.md` put the static offset of the detector with the pump at 6.2 ps at one sigma (tt). To find where it came from we shifted one device at a time by one sigma of its own (15 mV/sqrt(nfin), positive) and took the static offset as the detector bench's mismatch mode does: the same two windows at ±5 ps, the same closes and cells, with only the netlist copy changed (a scratch driver outside the tree that calls `bench/pfd.py`'s functions; schematic, tt). The change of offset per sigma, in ps:

| Device | Role | Old pump | New pump |
|---|---|---|---|
| Nupsrc | up source, 12 fins | -2.82 | -0.21 |
| Ndnsnk | down sink, 12 fins | +3.93 | +0.17 |
| Nrsrc | replica source (old) | +3.03 | |
| Nrsnk | replica sink (old) | -3.91 | |
| Npd | bias diode | -0.14 | +0.11 |
| Nupon, Nupoff | up switches | -0.16, +0.07 | -0.26, +0.23 |
| Ndnon, Ndnoff | down switches | +0.22, -0.08 | +0.19, -0.06 |
| Nbiasp | amplifier tail bias | +0.22 | +0.01 |
| Nrla, Nrlb, Nrlc, Nrld | amplifier loads, 2 fins | not run | -0.43, +0.55, +1.50, -1.08 |
| Nran, Nrbn, Nrap, Nrbp | amplifier pairs, 2 fins | not run | +0.61, -0.52, -0.88, +1.21 |

The enable switches and the tails gave less than 0.03 ps. The "new pump" column is attempt 3 below, before its amplifier went to 8 fins.

In the old pump the four current devices set the offset: together 6.9 ps at one sigma, about the whole of the seed runs' spread. They run in weak inversion (about 28 /V of gm/I at 16 uA), so one sigma on a 12-fin device (4.3 mV) moves its current by about 10 %, and with both pulses on for the 36 ps reset overlap that is 3 to 4 ps of offset. Wider devices gain only the square root of their fins, and longer ones at the same current leave weak inversion only by eating the 0.2 V left at the top of the window at ss. The replica compares the up source with a copy and the down sink with another copy, so both pairs' mismatch lands on the pulse currents.

The detector's own devices, with the pump matched (12 seeds on `sia_pfd` alone, same driver, tt), give 1.59 ps at one sigma and 3.14 ps at the worst seed. That alone is above the 1.3 ps that the injected-cycle budget leaves the detector with the pump.

## The self-balanced sink

The pump now has no replica. Between pulses both currents are steered into dump, so dump integrates the up current less the down current. The amplifier that drove the replica now compares dump with vctrl and moves the sink gate until they agree, so on average the sink carries exactly the source's current, from the same two devices that later pump vctrl. Their mismatch no longer matters. What is left is the amplifier's offset: dump sits off vctrl by it, and the source and sink see a different drain voltage when they switch to vctrl, about 0.1 ps of offset per mV. The amplifier's pairs and mirror loads therefore have 8 fins.

Cc with Rz in series is the loop's integrator with a zero below the crossover, and the dump capacitance (Cdn and Cdp, 100 fF each) sets the crossover and keeps dump within about 2 mV over a one-sided pulse. Half of it goes to vdd, so dump comes up at about mid-rail with the supply. The loop can no longer hold the sink bias while the pump is off, so while en is low or preset is high a diode-connected copy of the source and sink (24 fins each) sets vbn, Rz is shorted and dump is tied to vctrl. The loop then starts within about 1 mV of its working point and settles in a few ns instead of slewing Cc from a rail for 20 ns (scratch deck of the pump alone, ideal 8 uA bias, tt).

## Attempts

All figures are schematic, from `signoff sim signoff/siatick.toml pfd --corner C` for the rows and from the same bench with MISMATCH_SEEDS=20 for the spread (one sigma and the seed furthest from the matched offset, both as changes from the matched offset); the machine was shared.

| # | Pump | Offset sigma, tt (ps) | Worst seed, tt (ps) | charge_gain, tt (mV/ps) | linear_to, tt (ps) |
|---|---|---|---|---|---|
| 0 | replica, as before | 6.2 | 12.95 (seed 6) | 0.1123 | 62 |
| 1 | self-balanced, Cc 200 fF, Rz 10 kΩ, Cd 200 fF, 2-fin amplifier | not run | | 0.1150 | 62 |
| 2 | as 1 with 80 nm sources and a 6-fin amplifier, Cd 400 fF | not run | | 0.1116 | 62 |
| 3 | Cc 100 fF, Rz 20 kΩ, 24-fin start-up copy, 4-fin dump tie, 2-fin amplifier | 2.6 (device sum) | | | |
| 4 | as 3 with an 8-fin amplifier | 2.29 | 5.50 (seed 16) | 0.1171 | 86 |
| 5 | as 4 with the dump capacitor split between the rails (committed) | 1.97 | 4.19 (seed 2) | 0.1139 | 86 |

Attempts 1 and 2 started the pump with vbn at a rail, and the bench's two preset cycles were too short for the loop to settle: the amplifier's devices then seemed to move the offset by up to 2.7 ps a sigma, which attempt 3 showed was the start-up transient. Attempt 4 still dragged vctrl from its preset of 0.35 V to 0.24 V at tt, because the tie to vctrl found dump at 0 V on a cold start and shared Cf's charge with it; the bench then took its figures about 0.1 V below mid-rail. With half the dump capacitor on vdd, attempt 5 holds vctrl at 0.37 V through the sweep (0.35 V with the old pump). Row 0's linear range of 62 ps is this tree's detector bench before any pump change, which misses the 85 ps row; attempt 5 reads 86 ps at tt and 85 ps at ff.

## Spread per corner

Static offset of the detector with the pump, change from the matched offset over 20 seeds (`MISMATCH_SEEDS=20 signoff sim signoff/siatick.toml pfd --corner C`, one corner at a time, schematic, 6.9 to 8.2 minutes wall a corner on the shared machine):

| Corner | Matched (ps) | Old pump: sigma, worst (ps) | New pump: sigma (ps) | New pump: least to most (ps) | Worst seed |
|---|---|---|---|---|---|
| tt | -4.08 | 6.2, 12.95 | 1.97 | -3.49 to +4.19 | 2 |
| ss | -4.93 | 4.9, 11.42 | 2.75 | -2.16 to +8.80 | 2 |
| ff | -3.64 | 6.8, 14.39 | 1.81 | -3.18 to +3.76 | 20 |

Seed 2 at ss is an outlier of the detector. With its shifts on `sia_pfd` alone the offset moves by +5.90 ps, on `sia_cp` alone by +0.30 ps, and on both by +8.80 ps (scratch driver, ss); its detector shifts also halve the slope of vctrl against error about zero, so the two do not add. The same detector shifts give +3.14 ps at tt with the pump matched. The detector's own devices (1.6 ps at one sigma at tt, 12 seeds) are now the larger part of the spread, and the pump's (about 1.3 ps from the device sum of attempt 3 with the amplifier's share halved) the smaller.

`bench/mismatch_seeds.toml` was written by `bench/mismatch_table.py` from these three runs and the mux seed runs of the previous `make mismatch` (the mux and its bench are unchanged since). With the matched loop's -2.43 ps at tt and -1.49 ps at ff, its combined shifts of -5.65 and -5.13 ps give an injected-cycle error of 8.07 ps at tt and 6.62 ps at ff. At ss the combined shift alone is -10.40 ps.

The loop bench with the new pump (`signoff sim signoff/siatick.toml loop --corner tt --at ratio=8`, schematic, 17.7 minutes wall on the shared machine) gives injected_matched_ps -1.349, mismatch_shift_ps -5.648 and injected_error_ps 7.00 against the 10 ps row, with lock_ns 35.96, loop_gain 0.1325 (0.1231 with the old pump) and power_mw 0.343 (0.311). The start-up copy of the source and sink draws twice the pump current all the time, which is most of the added power.

## Gain and compliance

The charge gain stays where it was: 0.1139 mV/ps at tt against 0.1123 with the old pump on the same tree, 0.1516 at ff against 0.1519 in `doc/notes/cp-design.md`. The detector bench stops at ss on this tree with either pump (far is high in its first two windows, at 0 and 3 ps), so at ss we compared the slope of vctrl through the ±5 ps offset windows instead: 0.1328 mV/ps with the new pump against 0.1487 with the old one (scratch driver, ss), 11 % lower. That slope includes the reset overlap and is not charge_gain, so the ss gain needs the full bench once it runs there.

The detector bench's pump deck holds one branch on vctrl for the whole DC sweep, which the sink loop cannot balance, so its up_dn_mismatch_pct, cp_current_ua, cp_per_icp and filter_cap_ff no longer mean what they did (168.8 %, 88.8 uA, 11.2 and 359 fF at tt). The capacitance probe runs with en low, when dump is tied to vctrl, so it reads Cf with the 200 fF of dump added; with en high vctrl sees only Cf. In a scratch deck of the pump alone at ss (ideal 6.7 uA into icp, vctrl forced, 36 ps pulses every 2 ns, 20 cycles averaged) an up pulse alone delivers 0.62 fC at 0.3 vdd and 0.53 fC at 0.7 vdd, and both pulses together leave a net charge of +0.1, -0.8, -1.1, -2.3 and -9.2 % of the up pulse's charge at 0.3, 0.4, 0.5, 0.6 and 0.7 vdd. Near the top of the window at ss the down current therefore wins by several percent, which the old pump's DC sweep (1.6 % at worst at ss) did not show; the old pump was not run in this deck, so we cannot yet say whether the difference is the pump or the deck.

## Sizes for matching

The pump's amplifier pairs and mirror loads went from 8 to 16 fins, and the detector's clock inputs from 1 and 2 fins to 2 and 4 fins on both sides. The pump's source, sink and bias diode stay as they were, because with the self-balanced sink their mismatch moves the pump current and not the offset.

Detector bench rows after the change (`signoff sim signoff/siatick.toml pfd --corner C -j 1`, schematic, 1.7 minutes wall at tt), against the last CI run in the README:

| Figure | tt before / after | ss before / after | ff before / after | Limit |
|---|---|---|---|---|
| lock_window (ps) | 20.37 / 24.33 | 29.25 / 29.62 | 19.07 / 19.13 | 16 to 30 |
| charge_gain (mV/ps) | 0.1081 / 0.10825 | 0.07606 / 0.07534 | 0.1571 / 0.15261 | 0.0593 to 0.21 |
| one_sided_pulse (ps) | 127.6 / 127.5 | 150.4 / 150.5 | 112 / 112 | at most 160 |
| linear_range (ps) | 86 / 87 | 89 / 89 | 85 / 85 | at least 85 |
| cp_current_ua (after) | 15.68 | 13.34 | 19.05 | |

Every row holds at the three corners. The charge gain moved by +0.1, -0.9 and -2.9 %. The lock window at ss is 0.4 ps inside its limit and at tt it rose by 4 ps; the bench's search mixes two latch histories (`doc/notes/pfd-window-spread.md`), and we did not trace which part of the 4 ps is that.

The spread of the static offset over the 20 seeds of `make mismatch` on this tree (change from the matched offset, ps):

| Corner | Matched | One sigma | Least (seed) | Most (seed) |
|---|---|---|---|---|
| tt | -4.31 | 1.93 | -4.73 (3) | +3.24 (2) |
| ss | -5.01 | 3.28 | -9.14 (3) | +5.21 (5) |
| ff | -3.74 | 1.45 | -3.61 (3) | +2.15 (5) |

That is well under the 5 to 7 ps of the replica pump, but at tt it is no better than the 1.97 ps of the self-balanced pump in the table above, and at ss it is wider (2.75 ps there). Those seeds ran on the tree before the detector's delayed set device. On this tree with the old sizes (the same 20 seeds at ss through the scratch driver below, with the previous `sia_pfd` and `sia_cp` put back into the run folder's netlist, 4.1 minutes wall) the spread is 3.78 ps at one sigma, from -10.15 (seed 3) to +6.36 ps (seed 5), so the new sizes took it down by 13 % at ss. The old sizes were not run at tt or ff.

To see what sets seed 3 at ss we used the scratch driver of the first section again (`bench/pfd.py`'s edge plan and static offset on the ss run folder of `make mismatch-pfd`, schematic, 3.4 minutes wall). Seed 3 on `sia_pfd` alone moves the offset by -9.13 ps, on `sia_cp` alone by -1.24 ps, and on both by -9.14 ps (the seed run). The detector's own devices set it, and one sigma of each device's own gives (ps):

| Device | Role | Fins | Offset per sigma |
|---|---|---|---|
| Nrcan, Nfcan | clock input nmos, ref and fb | 2 | -1.27, +1.10 |
| Nrcap, Nfcap | clock input pmos | 2 | +0.30, -0.28 |
| Nupxnb, Ndnnb | end of the up and dn pulses, gated by cut | 1 | +1.00, -0.89 |
| Nupxpa, Ndnpa | the same gates' pmos | 2 | -0.21, +0.15 |
| Nuqna, Ndqna | flop clock devices | 5 | -0.18, +0.16 |
| Nupxna, Ndnna | start of the pulses | 1 | +0.08, -0.07 |
| Nuynk, Ndynk | disarm | 1 | +0.02, +0.00 |

Four devices set most of it: the nmos of each clock input, which starts the flop's clock edge from the slow ring edge, and the one-fin device of each output stage that ends its pulse on cut, which is weak on purpose and so switches slowly. Their sum in quadrature is 2.1 ps at ss. As a trial we gave the two clock input nmos 8 fins and the two end devices 4 fins in the run folder's netlist at ss, nothing else changed, and ran the same 20 seeds through the scratch driver (4.6 minutes wall). The spread fell from 3.28 to 2.10 ps at one sigma (-4.25 ps at seed 3, +3.48 ps at seed 5), and the matched offset moved from -5.01 to -1.52 ps, which we did not trace. The detector bench's rows were not run with these sizes. The 8-fin nmos load ref and fb with 6 fins more each, about 2.4 % of the ring's speed at ss by the output buffer's figure of 0.4 % a fin, where code 0 has 2.8 % of headroom, so the trial is not committed. The end devices' larger gates also load cut, whose driver is weak on purpose to set the overlap, so that driver would need scaling with them.

## Open

- The preset and en paths were run only in the scratch deck (tt): vbn lands within 1 mV and dump within 1.4 mV of their working values when preset falls. The transistor loop runs them in full.
- The pump's net charge near the top of the window at ss (9.2 % of a pulse at 0.7 vdd, scratch deck) needs the old pump in the same deck, and a look at the amplifier's offset there, where only its NMOS pair works.
- The start-up copy could be switched off while pre is low, to give back about 20 uW (32 uA at 0.7 V).
- The detector's clock input nmos and the one-fin devices that end its pulses on cut (previous section).
