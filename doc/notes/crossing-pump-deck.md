# Detector pump deck at ss and -40 C

## What was seen

With the self-balanced pump, the detector bench stops at the crossing of ss devices and -40 C before it reaches its gain sweep, so none of its rows has a figure there (`python3 tools/crossings.py --blocks mux,pfd,buffer`, that is `signoff sim signoff/siatick.toml pfd --corner ss --at temp=-40 -j 1`, schematic, commit 80232ac). The bench's first deck, the DC pump deck, ends with

    doAnalyses: OP:  Timestep too small; trouble with node "vmid"

after dynamic gmin, true gmin and source stepping have all failed, and its dc sweep and transient fail the same way. The bench then exits on the missing pump currents, which is what it must do. At the three other crossings the same bench ran to the end and met every row.

## Cause

The deck has no trouble with either half on its own. We ran its netlist at that crossing with `op` alone in three versions (scratch copies of the deck that signoff wrote, ngspice run by hand):

| Deck | Operating point |
|---|---|
| up and down branches into the forced vctrl, no disabled pumps | found |
| the two disabled pumps (capacitance probe and leakage), no forced branches | found, vmid 0.3325 V, both outputs 0.3325 V |
| the whole deck, as the bench writes it | fails at vmid |

All four V-I copies hang on vmid through the same 1 kOhm, and the forced branches hold a pump output where the self-balanced down sink cannot balance it (see the pending entry on the DC pump decks). Only together do they fail, so we take it for a convergence failure of the test deck rather than of the pump, which the loop never biases this way. The deck feeds no row, but while it fails the bench measures nothing at that crossing.

## Detector figures without the pump deck

To see whether linear_range still misses there, we ran a copy of the detector bench with its pump deck left out (its pump figures printed as nan) on the header and netlist that signoff wrote for the crossing run, with the same corner settings, so the figures are from the schematic but not from signoff. It took 1.2 minutes.

| Figure | Value | Row |
|---|---|---|
| window_ps | 19.89 | lock_window, 16 to 30 ps, met |
| charge_gain_mv_per_ps | 0.07546 | charge_gain, 0.0593 to 0.21, met |
| one_sided_ps | 140.9 | one_sided_pulse, at most 160 ps, met |
| linear_to_ps | 88 | linear_range, at least 85 ps, met |
| offset_ps | -6.34 | |

The old pump read 25 ps there with an offset of -13.4 ps because its replica loop had not settled when the first windows came (see Detector bench at ss and -40 C). The self-balanced pump has no such loop, and with the bench's two preset cycles unchanged linear_range now reads 88 ps.

## Transient pump decks

The DC pump deck is gone. The bench now starts with two transient decks under `uic`, with the supplies ramped from zero and the pump enabled and preset as in the loop.

The pulse deck drives one pump through kit buffers, with vctrl held at mid-rail by a source behind 200 Ohm on the pump's own Cf. After 10 ns of preset and 20 ns of quiet it gives single pulses 16 ns apart: up alone, down alone and both together, each at 40 and 120 ps. The charge of each pulse into the held source is integrated over a window of equal length, and the difference between the two widths gives the current, so the charge of the edges drops out. The figures are these.

| Figure | Meaning |
|---|---|
| cp_up_ua | up current |
| cp_down_ua | down current, the up current less the net current of both pulses together |
| cp_current_ua | mean of the two |
| up_dn_mismatch_pct | 200 (up - down) / (up + down), signed |
| cp_down_alone_ua | current of a down pulse alone |
| cp_per_icp | cp_current_ua over the V-I's pump share |
| pump_tail_ns | slowest tail of the sink loop after the 120 ps pulses, on dump and on the sink gate |

We take the down current from the pair because at lock both pulses come together and the sink loop sees neither. A down pulse alone lifts dump, and the loop raises the sink within the pulse, so that pulse carries more (cp_down_alone_ua). The names cp_current_ua, cp_per_icp and up_dn_mismatch_pct are kept, but the mismatch is now the signed one at mid-rail, no longer the worst magnitude over 0.3 to 0.7 vdd. The bench fails if a gap holds fewer than six tails (at ss a tail of 2.02 ns did not fit in the 12 ns gap first tried) or if dump or the sink gate move in the quiet stretch by more than e^-6 of the smallest kick.

The capacitance deck runs two idle, enabled pumps for 1 us with preset held for 32 ns, six times the preset divider's time constant at R and C x1.15. A 2 uA probe for 10 ns into one of them, less the drift of the other, gives filter_cap_ff, and the other's drift over 1 us gives droop_1us_mv. With en high dump is no longer tied to vctrl, so filter_cap_ff is Cf with the switches' junctions. A source that only sets time points holds the steps to 10 ps over the first 2 ns: with 1 ns steps from the start, this deck stopped on vmid at ss and -40 C (scratch runs of the deck, steps of 100 ps and 1 ns, and a 1 ns supply ramp).

Every figure is from the schematic, `signoff sim signoff/siatick.toml pfd --corner C -j 1` on commit 3d6545c, and `python3 tools/crossings.py --blocks pfd --crossings cold_slow --keep line,select_short,divider,mux,buffer` for the crossing.

| Figure | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| cp_up_ua | 15.647 | 13.337 | 18.982 | 12.354 |
| cp_down_ua | 15.663 | 13.344 | 19.003 | 12.339 |
| up_dn_mismatch_pct | -0.105 | -0.05 | -0.111 | 0.121 |
| cp_down_alone_ua | 16.724 | 13.71 | 22.197 | 12.945 |
| cp_per_icp | 1.975 | 1.9965 | 1.9403 | 1.9567 |
| pump_tail_ns | 1.37 | 2.03 | 1.10 | 1.83 |
| filter_cap_ff | 156.0 | 179.2 | 132.8 | 179.2 |
| droop_1us_mv | -0.027 | -0.011 | -0.030 | -0.022 |
| window_ps | 20.37 | 29.25 | 19.07 | 19.89 |
| charge_gain_mv_per_ps | 0.10814 | 0.07606 | 0.15708 | 0.07546 |
| one_sided_ps | 127.6 | 150.4 | 112.0 | 140.9 |
| linear_to_ps | 86 | 89 | 85 | 88 |

Every detector row is met at the three corners and at ss and -40 C, where the rows now have figures from signoff, equal to those of the scratch copy above. The two pump decks take 34 s of the bench's 171 s at tt (pulse deck 27 s, capacitance deck 7 s, on a shared machine), against 12 s for the DC deck before.

A down pulse alone carries 2.8 % (ss) to 16.9 % (ff) more than the up current, 6.9 % at tt and 4.8 % at ss and -40 C. The gain sweep's one-sided and negative-error windows include this, and charge_gain and linear_range are met with it.

## Open

- The other three crossings were not run again for the detector on this commit, so their column reads "not run" in the table of the crossings. The sweeps that feed the rows are unchanged from 80232ac, where they were met.
- The mismatch is taken at mid-rail only. The scratch deck in Pump mismatch and the detector's static offset found the down current ahead by several percent near the top of the window at ss, and the pulse deck could hold vctrl at 0.3 and 0.7 vdd as well, at about 20 s a level.
- The planted pump fault was not run through signoff on this commit. The pulse deck alone on the patched netlist (scratch, tt) gives cp_up_ua -16.72, cp_down_ua -16.71 and cp_per_icp -2.11 and carries on, so the bench reaches the gain sweep, which is unchanged.
