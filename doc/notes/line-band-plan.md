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

The starving devices and bypass were then set for the fine range (see vi-gain.md), and the bank unit kept at 0.545 fF.

## Band plan

Line bench, schematic, `signoff sim signoff/siatick.toml line --corner CORNER` on this tree:

| Corner | Code 0 at 0.3 / 0.5 / 0.7 vdd (GHz) | Code 63 at 0.3 / 0.5 / 0.7 vdd (GHz) |
|---|---|---|
| tt | 5.37 / 6.07 / 6.56 | 1.31 / 1.53 / 1.70 |
| ss | 3.90 / 4.40 / 4.71 | 0.80 / 0.94 / 1.03 |
| ff | 7.24 / 8.16 / 8.87 | 2.17 / 2.52 / 2.82 |

Code 0 at mid-rail clears 4.03 GHz by 9% at ss, and code 63 stays 15% under 2.97 GHz at ff. The 4 GHz band is code 11 at tt, code 2 at ss and code 29 at ff.

Near code 0 at ss one step is 5.1% of the frequency, because 64 codes must cover both the corner spread (code 63 moves 2.7 times from ss to ff) and the 3 to 4 GHz span. A search that ends one band and one count off then leaves the loop up to 5.9% away, so the fine range must be at least 11.8% there, well above the 3.9% that ff at 3 GHz needs. The bench prints this as fine_margin, the fine range over twice the step and a count at each measured pair (1.47 at ss, 1.90 at tt, 2.68 at ff).

## Wire loads and crossings

Three more runs of the line bench (schematic) show how far the plan holds outside the three corners:

| Run | Code 0 at mid-rail (GHz) | Code 63 at mid-rail (GHz) | Largest carry (mean steps) | Fine margin | S (/V) |
|---|---|---|---|---|---|
| ss, every wire load doubled (`--at cwire=0.3e-15`) | 3.82 | 0.92 | 1.80 | 1.67 | -1.83 |
| ff, every wire load doubled | 7.28 | 2.47 | 2.43 | 2.35 | -1.67 |
| ss at -40 C (`--at temp=-40`) | 5.05 | 1.04 | 1.01 | 1.62 | -2.42 |
| ff at 125 C and 0.665 V | 6.15 | 1.89 | 1.21 | 2.11 | -1.74 |

The two crossings keep every row with margin, since hot is the slow end at ss and cold the fast end at ff. Doubled wire loads take code 0 at ss to 3.82 GHz, under the 4.03 GHz it needs, and push the top carry to 1.8 steps at ss and 2.4 at ff, because the wire load on each floating switch node is most of its off-state load. The overlap still holds (3.1 steps at ss, 4.5 at ff), so the search stays sound, but the band plan has no room for twice the estimated wiring.
