# Mux level with the doubled stage

The doubled stage puts a 12-fin inverter at 40 nm on the mux output, twice the first cut's load. We ran the mux bench at tt (`signoff sim signoff/siatick.toml mux --corner tt`, schematic) on this tree with the new line and, for comparison, with the previous stage, V-I and bank files put back for one run:

| Line | least_level_frac | ref_fb_skew_ps |
|---|---|---|
| previous stage, V-I and bank | 0.915 | 7.63 |
| doubled stage | 0.893 | 8.58 |

With the doubled stage the least mux output level inside the sel-rise window falls below the 0.9 vdd the mux row asks for, and the skew, already over its 2 ps, grows by about 1 ps. The mux and the select counter are not changed here. The level depends on how far selb has fallen when sel rises (design review R7), so it has to be measured again with the reworked counter; if it still misses, a stronger mux or a smaller first stage are the two ways out, and the second costs band-plan margin at ss.

## With the reworked counter and the starved line

The mux bench on the tree with the TSPC counter (`signoff sim signoff/siatick.toml mux --corner tt`, schematic) gives:

| Line | least_level_frac | ref_fb_skew_ps |
|---|---|---|
| 40 nm stage with bypass, previous V-I and bank | 1.008 | 7.41 |
| 20 nm starved stage, op-amp V-I, smaller bank | 0.999 | 8.62 |

The level row holds with either line. The starved line costs 0.009 of vdd in level and 1.2 ps of skew: its fb edge comes from a starved stage with no bypass and is slower, while the 20 nm inverter of the first stage loads the mux less.
