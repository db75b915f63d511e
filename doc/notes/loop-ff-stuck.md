# Loop stuck at ff

## What was seen

The loop bench at ff (0.735 V, -40 C, N = 8, band 32) never settles. From about 20 ns on, the ring gives 8 and 7 rising fb edges in alternate reference cycles, sel rises 27 ps before the reference edge in one cycle and 136 ps before it in the next, and every other select window holds no fb edge. The detector then sees only the reference edge in those windows, the two kinds of cycle cancel, vctrl stays near 302 mV and the phase error sits at -40 ps. Figures are from the schematic, loop bench at ff, run side by side with tt and ss.

## Cause

Not found yet. The counter itself holds exactly N cycles a reference cycle at ff on the select bench (vctrl held, ten park-to-inject runs), so the fault needs the closed loop. The probe run at ff (pump off, same band) showed clean windows with a +30.6 ps error, but the main run started at -27.8 ps after the vctrl correction, which points at the correction overshooting into a state where the counter's launch and the injected edge alternate.

## Next

Rerun the ff loop with the start error forced to +55.6 ps and to -55.6 ps, with sel, the counter's state and fb saved, to see which edge the launch takes in the short cycles. The windows' ring-late limit of +66 ps at tt (case C3) is the first suspect.
