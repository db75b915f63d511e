# Bank weights and the binary carries

A bank bit switches about C_k^2 / (C_k + C_off,k + cwire) onto its stage node. C_k follows cap_scale (0.85 at ff, 1.15 at ss) while the switch node's wire load and drain junction do not, so the effective weights can be exactly binary at one cap_scale only. Away from it every carry errs by about (s - 1)(C_off,j + cwire - sum of the lower bits' C_off + cwire) over one unit step, which grows with the bit and shrinks as the unit grows.

## What we saw

Sizing the 6-fin first cut by the formula for a binary weight at tt (0.22 fF unit, switch fins 1, 1, 1, 2, 4, 8) gave these carry steps at mid-rail, in mean steps (schematic, exploration decks in the line's work folder):

| Corner | 0-1 | 3-4 | 7-8 | 15-16 | 31-32 |
|---|---|---|---|---|---|
| tt | 0.99 | 0.70 | 1.01 | 1.22 | 1.29 |
| ss | 1.04 | 0.63 | 0.86 | 0.95 | 0.87 |
| ff | 0.93 | 0.78 | 1.19 | 1.57 | 1.84 |

The small-signal drain capacitance understates the off state, because the floating switch node swings below ground and the switch conducts for a moment, so the formula is only a starting point. The ff carries were up to 1.8 steps.

## The fix

With the doubled stage the unit is 0.545 fF and the fixed load on each switch node is a smaller part of it. The switch fins follow the weight (1 to 32), so every bit has the same R_on C_k and the weights do not depend on the edge rate. We then set C_1 to C_5 from measured carries, including the bit-0 step just above each carry, so that the mean of the ss and ff carries is one ordinary step. Two rounds were needed: scaling all capacitors by 1.09 for the band plan moved the top carry by 0.3 of a step, since the unit's effective step grows faster than its capacitor.

We also tried 64 fins on bit 5, which makes its switch-node load track its weight. The 31-32 carry then moved by under 0.02 of a step between ss and ff, but code 0 at ss fell by 9% from the extra off-state load, so we kept the binary fins.

## Smaller bank

With the starved stage the bank went to 0.67 of its capacitance and its switches to 1.5 times the binary fins (see line-bank-additivity.md). The fixed switch-node load is then a larger part of each unit, and scaling all capacitors alike left the top carry at 1.61 mean steps at tt and 1.87 at ff. We moved C_0 to C_5 in two rounds, again to be binary midway between ss and ff. The first round overshot, because lowering the large bits also lowers the mean step, and the top carry fell to 0.51 at ss.

## Result

Steps at the measured pairs, as a share of the mean step (T(63) - T(0)) / 63, from the line bench (schematic, `signoff sim signoff/siatick.toml line --corner C`):

| Corner | 0-1 | 1-2 | 3-4 | 7-8 | 15-16 | 31-32 |
|---|---|---|---|---|---|---|
| tt | 1.02 | 0.99 | 0.98 | 0.97 | 0.98 | 0.97 |
| ss | 1.03 | 0.99 | 0.95 | 0.90 | 0.84 | 0.77 |
| ff | 0.95 | 0.99 | 1.02 | 1.07 | 1.15 | 1.22 |

Every carry lies within 0.77 to 1.22 ordinary steps, and the least overlap is 3.8 steps (ss). The bench prints the smallest and largest of these as step_ratio_min and step_ratio_max.
