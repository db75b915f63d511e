# Line bench: the core's loads on the ring

We built a line bench that hangs on the ring the same blocks that sia_core hangs on it, so that the band plan is measured against the load the ring drives in the loop, in place of the four kit inverters (INVx1, 3 nmos and 3 pmos fins) that stand in for them. Every line row held at every corner with it, but the bench took about 7 minutes a corner against the 5 that a block bench may take (see Cost), so it is not in the tree: the bench still uses the stand-ins, and signoff/pending keeps the row line-buffer-load. The bench described below is on the branch linebuf (commits e67b351 and aa80373).

| Ring net | Load in the core and in the line bench |
|---|---|
| out | sia_ctr's clock inverter (2/2 fins) |
| fb | sia_buf's input stage (8/9 fins) with 20 fF on its output, sia_ctr's fb inverter (1/2) and retire NAND (2 and 1), sia_pfd's fb inverter (2/2) |
| s2 | sia_presc, whose first sia_div2 takes it on a 1/1 inverter |

The mux, which also takes fb, was already part of sia_line. The blocks run on the ring's supply, so the supply sensitivity now moves them too. Their outputs carry the wire loads that sia_core gives them, and the counter's sel goes to the detector as in the core. The mux keeps the bench's own sel, held low.

## Start-up

The counter, the detector and the prescaler have no DC operating point (their TSPC nodes float, as in the loop decks). With them on the ring's supply the operating point failed at ff at code 0 (gmin and source stepping both failed), even with the counter's latches set by `.ic`. The ring still starts from its operating point, because that sets the banks' floating switch nodes, and the blocks' supply ramps from zero over the first 100 ps.

The counter then powers up in whatever state its latches fall into. At ss at code 0 it came up parked with sel high. So the counter and the detector get their own copy of the reference with two pulses, while the mux's reference stays low. The first pulse covers the ramp and clears park and inject, as a reference falling edge does in the core. The second clears the retire's copy of park, and it lasts 1.5 expected ring periods plus 50 ps so that fb is high inside it and the retire brings sel down. Each run is longer by these pulses, and the bench fails a run whose counter still shows hold or sel high after them.

## The solver stop at ff

The earlier attempt with sia_buf alone on fb stopped at ff at code 4 and 0.7 vdd. That deck, with the buffer in place of its stand-in and the others unchanged, gives "Transient op failed" with a time step too small on node vctrl, so the stop is in the operating point and not in the transient. At half the step it fails the same way. With reltol 5e-4 and vntol 1e-7, gmin stepping completes and the run reaches its end, and KLU also gets through. That bench repeats a stalled run at half the step with those tolerances and then at a quarter of it, as the injection rig does. None of the runs below stalled, so no retry ran in them.

## Figures

Rows of the line bench, schematic, `signoff sim signoff/siatick.toml line --corner C -j 1` (with `--out` to run two corners side by side), before on eeac175 with the kit inverters and after on e67b351 with the core's blocks. CPU is the bench's user time.

| Row | tt before | tt after | ss before | ss after | ff before | ff after | Limit |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | 1.5347 | 1.5332 | 0.9866 | 0.9861 | 2.5198 | 2.5150 | at most 3 |
| range_high (GHz) | 6.1766 | 6.1488 | 4.5747 | 4.5627 | 8.3713 | 8.3201 | at least 4 |
| band_overlap (steps) | 4.298 | 4.496 | 3.836 | 3.795 | 5.135 | 5.304 | at least 0.333 |
| band_code0_mid (GHz) | 5.6831 | 5.6438 | 4.1800 | 4.1680 | 7.7750 | 7.7136 | at least 4.03125 |
| band_code63_mid (GHz) | 1.7525 | 1.7517 | 1.1461 | 1.1461 | 2.8135 | 2.8097 | at most 2.96875 |
| fine_range (%) | 18.56 | 18.96 | 20.25 | 20.62 | 15.98 | 16.34 | at least 3.9 |
| fine_reach (of the reach) | 2.256 | 2.336 | 2.022 | 1.994 | 2.628 | 2.705 | at least 1 |
| band_carry_low (mean steps) | 0.967 | 0.968 | 0.771 | 0.772 | 0.946 | 0.952 | at least 0.5 |
| band_carry_high (mean steps) | 1.015 | 1.006 | 1.029 | 1.072 | 1.218 | 1.218 | at most 1.5 |
| CPU (s) | 77 | 423 | 80 | 418 | 78 | 423 | |
| Wall (s) | 77 | 423 | 81 | 418 | 78 | 423 | |

Every row is met at every corner with the core's load. The tightest, code 0 at mid-rail at ss, keeps 3.4% over its limit. The bench's other figures moved as well. The supply sensitivity at the 4 GHz lock point went from -1.484, -1.403 and -1.452 /V to -1.431, -1.338 and -1.407 /V at tt, ss and ff, and k_rel at that point from 0.742, 0.769 and 0.653 /V to 0.744, 0.772 and 0.657 /V.

## Which load weighs what

Code 0 at mid-rail at ss, one deck at a time, starting from the bench's decks with one block put back to its kit inverter (schematic, ngspice by hand in a scratch folder):

| Loads | Code 0 at mid-rail, ss (GHz) |
|---|---|
| four kit inverters (the bench before) | 4.180 |
| sia_buf in place of its kit inverter, the other three kept | 4.103 |
| every block of the core (that bench) | 4.168 |
| the same, the prescaler back to a kit inverter on s2 | 4.131 |
| the same, the detector back to a kit inverter on fb | 4.145 |
| the same, the counter back to a kit inverter on out and off fb | 4.168 |

The buffer is heavier than its stand-in, but the prescaler and the detector take the ring on smaller inverters than INVx1, and together they give back most of what the buffer costs. The 4.103 GHz that the buffer alone gave (Buffer skew and duty-cycle distortion under mismatch, The buffer on the line bench) is therefore not what the core sees.

## Cost

The blocks add about 330 devices to the roughly 120 of each deck, and the reference pulses lengthen every run. The bench's CPU time rose from about 80 s to about 420 s a corner, which is more than the 5 core-minutes a corner that the CPU budget allows a block bench (design review, F8). We tried nothing else to shorten it. KLU took 10% off one deck at ff. Before it can replace the stand-ins the cost must come down, for example by putting the blocks on the decks that set the range and band rows only, or by a lighter start than the two reference pulses.
