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

## Fix proposed

Replace the DC pump deck with a transient one, as the pending entry asks. Until then the bench's figures at this crossing come only from the scratch run above.
