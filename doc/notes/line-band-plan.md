# Delay line band plan

The ring is the injection mux and four starved stages, each stage output loaded by a 6-bit bank. The search counts at mid-rail, so code 0 at vctrl = 0.5 vdd must stay at least one count above 4.0 GHz at every corner and code 63 one count below 3.0 GHz. The plan below comes from the slow and fast corners, where those two ends bind, and not from tt.

## What moved with the junction areas

With junction area and perimeter on every own device the first-cut line (6-fin stages, 0.22 fF unit) ran slower at code 0, because the bank's off-state switch nodes and the stage's own drains now load it. A probe of codes 0 and 63 at mid-rail (schematic, exploration decks in the line's work folder) gave:

| Corner | Code 0 (GHz) | Code 63 (GHz) |
|---|---|---|
| tt | 5.13 | 1.54 |
| ss | 3.59 | 0.93 |
| ff | 7.18 | 2.58 |

Code 0 at ss missed 4.03 GHz. An ideal capacitor in place of the bank showed why: at tt the bare ring ran at 106 ps and the bank's off state added about 2.2 fF a stage, nearly as much again. Most of that is the fixed 0.15 fF wire load and the switch drain on each of the six floating switch nodes, which do not shrink with a smaller unit.

## The fix

We doubled the stage (12-fin inverter at 40 nm) and the bank with it. The fixed switch-node load stays the same, so the bank's off state costs half as much of the period and the unit grows to 0.545 fF, against which the wire load is small enough for the weights to hold over corners (see line-carries.md). A ring of the doubled stage with twice the ideal load ran at the same period as the old one (233 ps at tt), so the mux still drives the first stage well.

The starving devices were then set for the loop gain (see vi-gain.md), and the bank unit is now 0.371 fF.

## Band plan

With the op-amp V-I and the fully starved stage (see vi-gain.md) the stage current follows R and a device-defined part rather than device speed alone, so the ring spreads less over corners: code 63 at mid-rail moves 2.5 times from ss to ff, against 2.7 before, and code 0 1.9 times. We scaled the bank to 0.67 of its capacitance (see line-bank-additivity.md) and raised the stage current by 8% to share the margin between the two ends.

Line bench, schematic, `signoff sim signoff/siatick.toml line --corner CORNER` on this tree:

| Corner | Code 0 at 0.3 / 0.5 / 0.7 vdd (GHz) | Code 63 at 0.3 / 0.5 / 0.7 vdd (GHz) | 4 GHz band | Least overlap (steps) | Fine range (%) | Fine margin |
|---|---|---|---|---|---|---|
| tt | 5.12 / 5.68 / 6.18 | 1.53 / 1.75 / 1.96 | 12 | 4.30 | 18.6 | 2.26 |
| ss | 3.73 / 4.18 / 4.57 | 0.99 / 1.15 / 1.30 | 1 | 3.84 | 20.2 | 2.02 |
| ff | 7.13 / 7.78 / 8.37 | 2.52 / 2.81 / 3.10 | 34 | 5.14 | 16.0 | 2.63 |

Code 0 at mid-rail clears 4.03 GHz by 3.7% at ss, and code 63 stays 5.2% under 2.97 GHz at ff. The fine margin is the fine range over twice one step and one count at the worst measured pair.

## Wire loads and crossings

More runs of the line bench (schematic):

| Run | Code 0 at mid-rail (GHz) | Code 63 at mid-rail (GHz) | Carries (mean steps) | Fine margin | S (/V) |
|---|---|---|---|---|---|
| ss at -40 C (`--at temp=-40`) | 4.67 | 1.22 | 0.78 to 1.02 | 1.91 | -1.98 |
| ff at 125 C and 0.665 V (`--at temp=125 --at vdd=0.665`) | 6.09 | 2.26 | 0.99 to 1.20 | 2.82 | -1.40 |
| ss, every wire load doubled (`--at cwire=0.3e-15`) | 3.67 | 1.13 | 0.86 to 2.04 | 2.20 | -1.32 |
| ff, every wire load doubled | 6.98 | 2.77 | 0.77 to 2.74 | 2.00 | -1.48 |

Every row holds at both crossings, since hot is the slow end at ss and cold the fast end at ff. Doubled wire loads take code 0 at ss to 3.67 GHz, under the 4.03 GHz it needs, and push the top carry to 2.0 steps at ss and 2.7 at ff, because the wire load on each floating switch node is a larger part of the smaller bank's units. The overlap still holds (4.7 steps at ss, 3.7 at ff), so the search stays sound, but as with the previous line the band plan has no room for twice the estimated wiring.
