# One missing reference edge

## What was seen

The step run leaves out one reference pulse while the loop is locked (step bench, schematic, 4 ps step, this tree). At tt the three windows after it held no comparison, the fourth read -380 ps, and vctrl fell from 326.8 to 283.1 mV; the loop then came back from +52.5 ps through 37.5, 44.4, 32.9, 31.6, 25.7, 21.4, 17.0, 12.8 and 8.9 ps, within about 13 windows of the 16 ps the dropout_recovery row asks. At ff the loop fell into a pattern of three empty windows and one far window (-362, -288, -214 ps) with vctrl falling from 349 to 249 mV over 30 ns, and the windows came every 2.4 to 2.9 ns instead of every 2 ns, so it had not recovered by the end of the run.

## Cause

In the window of the missing edge, sel is high and the mux passes the reference, which stays low, so the ring stands still until the counter's fallback retires sel about 0.47 ns after it rose. The ring then resumes about 0.4 ns late against the reference. A ring that late has no pulse behind the next injected edge (`doc/notes/select-late-ring.md`), so the windows that follow hold fb alone, each pumps down for the one-sided cut (about 12 mV at tt, 16 mV at ff), and each fallback delays the ring again until its phase comes round to the early side. The detector's one-sided cut bounds each window's kick, as the review asked, but not the number of such windows.

The CI run's waveforms at ff (ref, fb, sel and vctrl of the step run) show the sequence. sel rose 115 ps before the missing edge and the fallback retired it 0.51 ns later, so the ring went on about 0.40 ns late. The next sel rose 0.31 ns after the following reference edge, while the reference was still high, and it stayed high until fb rose after the reference fell (0.86 ns). The window after that closed on the fallback before its reference edge came, and only the fourth window, whose sel rose 0.47 ns ahead of its reference edge, held both edges again (-362 ps). By then four one-sided kicks had taken vctrl from 349 to 295 mV, the ring came about 70 ps late into the next window and lost its pulse, and the pattern began again.

## Runs

The first is the CI's step run at ff; the other two rerun its deck (schematic, 4 ps step) with the counter's fallback timer shortened, so that the ring stands still for less of the window of the missing edge. The windows after the missing edge read (ps; nan for an empty window):

1. Baseline, timer resistor 240 kOhm (fallback about 0.5 ns): -9, nan, nan, nan, -362, nan, nan, nan, -288, nan, nan, nan, -214, nan, nan, -169, nan, nan, -73, nan, nan, 8, nan, nan, 63, nan; vctrl fell from 349 to about 250 mV.
2. 120 kOhm: -9, then five empty windows, 1, four empty, -122, three empty, -5, eight empty, -131; vctrl fell to 156 mV by the end of the run.
3. 60 kOhm: -9, then twelve empty windows, +1129, two empty, -28, eight empty, -83; vctrl fell to 129 mV.

A shorter stall does not help: the ring still resumes later than the next window's lead, every window that holds fb alone pumps down for the one-sided cut, and the slower ring falls further behind.

## Fix

The fallback is now about three times longer (timer resistor 1 MOhm instead of 240 kOhm, 1.32 to 1.76 ns over the corners with the present timer capacitance, see Fallback timer at the crossings). A ring stalled by a missing edge then resumes late by more than the reference's high phase, so the sel of the next window rises while the reference is low again, holds the ring's early fb edge, and closes on the reference edge after it, which injects the ring back in phase. The missing edge now costs one empty window and one window read far early, two one-sided kicks instead of four or more, and the loop pulls in from a late error of about 25 to 30 ps, well inside what a late ring reads true (see Late ring edges).

This works while the next sel rises after the following reference edge has fallen and early enough that fb comes before the reference edge after it. With sel about 0.11 ns ahead of the replaced edge that holds for a fallback of about 1 ns + 2 x 0.11 ns = 1.22 ns up to 2 ns + 2 x 0.11 ns - 0.125 ns = 2.1 ns. The lost_reference row bounds it from above as well, because every window without a reference edge stalls the ring by the fallback less half a ring period. The architecture asks for about 0.5 ns. The longer fallback still keeps the ring and cnt_clk running when the reference is lost, and the counter still holds eight fb edges in each window over the longer stall, which leaves its dynamic nodes floating for up to 1.7 ns (select bench lost-reference runs at tt, ss and ff).

| Corner | Fallback (ns) | Ring edges in 10 ns without reference |
|---|---|---|
| tt | 1.53 | 25 |
| ss | 1.45 | 24 |
| ff | 1.72 | 25 |

These are the select bench's `fallback_ns` and `lost_ref_edges` (schematic, this tree); with 240 kOhm they were 0.48, 0.47 and 0.51 ns and 34, 33 and 34 edges.

Runs of attempt 3 (windows after the missing edge in ps, nan for an empty window):

4. A scratch copy of the step run at ff with 800 kOhm (fallback 1.40 ns), the edge dropped after 14 settling cycles and no phase step: nan, -711, +29, +25, +20, +15, +11, +7, and within 16 ps of the -8 ps before from the eighth window on (7 by the bench's count); vctrl fell from 349.1 to 319.4 mV and came back. At tt the same resistor gave 1.23 ns (select bench), about the lower bound, so the resistor went to 1 MOhm.
5. Step bench at ff, 1 MOhm: sel retired 1.73 ns after it rose, the next sel rose 0.51 ns after the following reference edge fell, and the windows read nan, -380, +29, +25, +20, +15, +10, +6, +3; vctrl fell from 349.4 to 319.7 mV. `dropout_cycles` = 7.
6. Step bench at tt, 1 MOhm: fallback 1.55 ns, next sel 0.33 ns after the reference fell, windows nan, -564, +24, +23, +18, +14, +10, +6, +3; vctrl from 326.8 to 304.1 mV. `dropout_cycles` = 8 (14 before).
7. Step bench at ss, 1 MOhm: fallback 1.48 ns, next sel 0.28 ns after the reference fell, windows nan, -627, +19, +21, +17, +13, +10, +6, +3; vctrl from 295.6 to 276.7 mV. `dropout_cycles` = 8 (16 before).
8. Step bench at the crossing of ss devices with R and C at 0.85 (`signoff sim signoff/siatick.toml step --corner ss --at res_scale=0.85 --at cap_scale=0.85`, schematic, circuits of commit d1e08e0, fallback 1.33 ns by the select bench's shortest case there): the windows after the missing edge read nan, -756, +43, +30, +25, +17, +9, +2, and the error was back within 16 ps of the -11 ps before it from the seventh window on. `dropout_cycles` = 7.
9. Step bench at ff with the same timer (`signoff sim signoff/siatick.toml step --corner ff`, schematic, circuits of commit d1e08e0, fallback 1.32 ns by the select bench): nan, -774, +29, +25, +20, +15, +10, +7, +3, back within 16 ps of the -9 ps before in 8 windows. `dropout_cycles` = 8, as in the CI run of c661560 with the gate timer at 1.72 ns, and `error_pct` = 18.09 as there.
10. Step bench at the crossing of ff devices with R and C at 1.15 (`signoff sim signoff/siatick.toml step --corner ff --at res_scale=1.15 --at cap_scale=1.15`, schematic, circuits of commit d1e08e0, fallback 1.81 ns by the select bench's shortest case there): nan, -299, +11, +14, +11, +9, +7, +5, +4, and `dropout_cycles` = 9.

The step bench's `error_pct` did not change (28.39 % at tt, 39.90 % at ss, 19.73 % at ff), since nothing in the phase step reaches the fallback.

These runs followed the missing edge with the step bench of that time, in the run of the phase step. The step bench then left the edge out in a run of its own from the loop's own lock point and followed 16 windows (`doc/notes/step-bench-runs.md`); in the CI run of cd22692 it gave 8, 9 and 8 cycles at tt, ss and ff. The edge is now left out in the loop bench's run, once lock has held its 20 cycles, and `loop.dropout_cycles` is read there (see Loop run stopped by count).

## What follows

The model still treats a missing edge as one stalled slot with one one-sided kick, while the circuit now gives two (the empty window and the far one). The logic bench uses the model's stall for cnt_clk when the reference is lost, so its reference_stopped case now clears lock 62.9 ns after the stop instead of 44.1 ns (logic bench with the model parameters refitted at tt), within the 100 ns it allows.

The timer spread more over the crossings of the corner ranges than over the corners: with the gate of a 16-fin NMOS as its capacitance, the select bench's shortest case gave 1.09 ns with the ss models and R and C at 0.85, and 2.34 ns with the ff models and R and C at 1.15, outside the 1.22 to 2.1 ns that the recovery needs. The gate's charge follows the threshold. The timer now discharges into an off device's overlap and junction capacitance and gives 1.33 to 1.89 ns over every crossing (see Fallback timer at the crossings).
