# Delay line: first cut starved too hard

The first cut of the line fed every stage through its head and foot alone, with the V-I diodes at four fins and an input NMOS of four fins at 40 nm. At tt (schematic, ring with one stage design and its banks, run `sweep.py tt 0,63` in the line's work folder) code 0 ran near 0.5 GHz at vctrl = 0.3 vdd. The input NMOS sits below threshold at 0.21 V, so the starving current fell to about 1 uA and the stage was fully starved.

We fixed it in two places. Each stage now carries an always-on PMOS and NMOS (gate at vss and vdd) in parallel with the head and foot, so the starved devices only trim a stage that already switches, and the fine range is set by the ratio of the two paths. The V-I diodes went to eight fins and the input NMOS to eight fins at 20 nm, which keeps the input in saturation up to about 0.45 V and stops the current from flattening at the top of the window.

These sizes have since changed: the junction areas and the mirror lengths moved the stage and the V-I again (see vi-gain.md and line-band-plan.md).
