# Loop gain over the compliance window

## What was seen

The model bench prints the loop gain G = N (dT/dv) (I_cp / C_f) of each ratio's band and its two neighbours at both ends of the compliance window (0.3 and 0.7 vdd), and takes the bandwidth rows from the least and greatest G over that window. No corner meets them. Figures from the model fitted to the schematic, `signoff sim signoff/siatick.toml model --corner C`:

| Corner | G at the lock points (N = 6, 7, 8) | G over the window | Bandwidth over the window |
|---|---|---|---|
| tt | 0.252 to 0.259 | 0.014 to 0.278 | 1.15 to 26.1 MHz |
| ss | 0.146 to 0.150 (N = 6, 7; no band reaches N = 8) | 0.031 to 0.175 | 2.54 to 15.3 MHz |
| ff | 0.366 to 0.497 | 0.009 to 0.605 | 0.71 to 79.8 MHz |

At tt in the N = 8 band the gain runs like this over the window:

| vctrl (V) | 0.21 | 0.245 | 0.28 | 0.315 | 0.35 | 0.385 | 0.42 | 0.455 | 0.49 |
|---|---|---|---|---|---|---|---|---|---|
| k_rel (/V) | 0.30 | 0.48 | 0.62 | 0.61 | 0.43 | 0.39 | 0.31 | 0.20 | 0.11 |
| I_cp / C_f (mV/ps) | 0.024 | 0.058 | 0.11 | 0.18 | 0.25 | 0.32 | 0.36 | 0.39 | 0.38 |
| G | 0.016 | 0.062 | 0.15 | 0.24 | 0.23 | 0.25 | 0.23 | 0.16 | 0.088 |

G stays inside 0.0956 to 0.2677 only from about 0.27 V to 0.46 V, not over the 0.21 to 0.49 V window.

## Cause

The pump current is a mirror of the V-I current, as the architecture intends, but the V-I's input device is near its threshold at the bottom of the window. The DC sweep of the pump puts the current at 0.3 vdd at a tenth of its mid-rail value at tt, and the ring's dT/dv is small there too, because the starving heads carry little of the stage current. At the top of the window the ring's period flattens (k_rel falls to 0.11 /V), since the heads are then wide open and the always-on bypass devices and the inverters set the delay. Across corners the mid-rail charge gain moves from 0.17 (ss) to 0.44 (ff) mV/ps, well beyond the 1/(R C) spread the budget allowed for, because the V-I current follows the device speed.

## Fix

Not fixed in the model, which reports what the blocks give. The V-I, the stages and the pump are other blocks' work, and these are the remedies that follow from the figures:

- Move the V-I's useful range down so that its current grows from the bottom of the window, or narrow the compliance window to where G holds and keep the fine range of two steps plus two counts inside it.
- Flatten k_rel over the window, so that the starving current rather than the bypass sets the delay up to the top of the window.
- Draw the pump current from a reference that does not follow vctrl, the architecture's switched-capacitor remedy, so that only k_rel is left to vary.

Once the blocks change, the bench refits at every corner without edits.

## Status

Superseded by the op-amp V-I, the fully starved stage and the pump biased from the V-I's linear part (`doc/notes/vi-gain.md`). On this tree the model bench gives 11.3 to 16.5 MHz at tt, 8.8 to 12.9 MHz at ss and 13.5 to 21.6 MHz at ff over the whole compliance window of each ratio's band and its neighbours (model bench, `doc/notes/model-fits.md`).
