# Delay line: first cut starved too hard

The first cut of the line fed every stage through its head and foot alone, with the V-I diodes at four fins and an input NMOS of four fins at 40 nm. At tt (schematic, ring with one stage design and its banks, run `sweep.py tt 0,63` in the line's work folder) code 0 ran near 0.5 GHz at vctrl = 0.3 vdd. The input NMOS sits below threshold at 0.21 V, so the starving current fell to about 1 uA and the stage was fully starved.

We fixed it in two places. Each stage now carries an always-on PMOS and NMOS (gate at vss and vdd) in parallel with the head and foot, so the starved devices only trim a stage that already switches, and the fine range is set by the ratio of the two paths. The V-I diodes went to eight fins and the input NMOS to eight fins at 20 nm, which keeps the input in saturation up to about 0.45 V and stops the current from flattening at the top of the window.

The bypass has since gone again. With an op-amp V-I whose current is linear in vctrl down to 0 V plus a fixed part, the heads and feet carry the whole stage current and the ring still runs at vctrl = 0 (at three quarters of its mid-rail frequency at code 0, tt). The loop gain needs the whole current in the starved devices, because a copy of the bypass in the pump path did not track the stage's own bypass over corners (see vi-gain.md and line-band-plan.md).
