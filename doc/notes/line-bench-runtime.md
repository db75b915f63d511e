# Line bench: what it runs and what it costs

The first line bench ran all 64 codes at three control voltages, 192 transients of at least 8 periods at a step of up to 2 ps, and took 16 minutes at tt and 30 at ss. It now runs 12 codes and the 4 GHz band, each transient one deck, and takes under 3 CPU minutes a corner.

## What it measures

| Runs | Codes and points | Figures |
|---|---|---|
| 12 at mid-rail, 24 at 0.3 and 0.7 vdd | 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63 | range, overlap and step of the pairs 0-1, 1-2, 3-4, 7-8, 15-16, 31-32, fine range and fine margin, band plan |
| 3 | the 4 GHz band at 0.3, 0.5 and 0.7 vdd (a neighbour too if the first guess is off) | band, I_icp over the window |
| 9 | that band at the 4 GHz lock point and at the slow and fast lock points, each at +/- 1% vdd on vctrl | k_rel and I_icp at each |
| 2 | the 4 GHz lock point at vdd +/- 2% | supply sensitivity |

The pairs are the first step of every bit, which is also the first place each carry occurs. A later occurrence of the same carry moves the same capacitance (the bank's weights repeat) at a longer period and a wider fine range, so its overlap is larger: in every run the overlap grows from pair to pair (2.4 to 12.7 steps at ss) and the fine range grows with the code (18.3% at code 0 to 24.5% at code 63 at ss). The bench does not measure the other 51 pairs, nor the 4 GHz band's neighbours at the compliance ends.

## Step and length

Each run steps at a hundredth of its expected period, capped at 4 ps, and lasts 2 settling and 4 measured periods plus margin. The floating switch nodes of an off bit settle slowly, which moves code 0's period by about 0.3 ps over the first 5 periods and by 0.1 ps more over 40 ns; comparing runs with the same settling keeps this out of the overlap and steps. A run whose period came out more than 15% under its guess, or that held too few periods, is repeated from its measured period.

Trap steps of 6 ps or more abort in the slow bands with 'Timestep too small' (ngspice names vctrl, but the failure stays when vctrl is pinned by a 1 mΩ source, so the name is wrong); 5.5 ps and less ran through. The cap is 4 ps, and a run that still aborts is repeated at half the step.

At half the step (200 points a period, 2 ps cap) at tt every figure of the fully starved line moved by under 0.5%: overlap 4.298 to 4.311 steps, code 0 at mid-rail 5.6831 to 5.6855 GHz, fine range 18.563 to 18.575%, k_rel 0.7416 to 0.7437 /V, S -1.484 to -1.487 /V. I_icp at the lock point moved from 8.030 to 8.013 uA.

## Cost

`signoff sim signoff/siatick.toml line --corner CORNER` on this tree, one ngspice process at a time, with two or three other runs side by side on a machine shared with other work:

| Corner | CPU (s) | Wall (s) |
|---|---|---|
| tt | 233 | 239 |
| ss | 243 | 246 |
| ff | 224 | 226 |
| tt at half the step | 330 | 332 |

The op-amp V-I added about 40% to every run against the previous line (129 to 158 s). About a tenth of each run is the operating point, which ngspice reaches only after gmin stepping.
