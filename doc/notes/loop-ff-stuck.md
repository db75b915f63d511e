# Loop stuck at ff

## What was seen

The first loop bench at ff (0.735 V, -40 C, N = 8, band 32) never settled. From about 20 ns on, the ring gave 8 and 7 rising fb edges in alternate reference cycles, sel rose 27 ps before the reference edge in one cycle and 136 ps before it in the next, and every other select window held no fb edge. The detector then saw only the reference edge in those windows, the two kinds of cycle cancelled, vctrl stayed near 302 mV and the phase error sat at -40 ps. The probe run at ff (pump off, same band) had shown a +30.6 ps error, and the main run started at -27.8 ps after a vctrl correction that overshot, which the bench did not notice. Figures from the schematic, loop bench at ff.

## Cause

The first counter retired sel a fixed delay after the injected edge, whether or not the replaced fb edge had come. With the ring later than about +45 ps at ff, sel fell with fb still low, the ring restarted half a period early, and the next window read the ring as early. The up pulse of the window without an fb edge and the down pulse of the next cancelled.

## Fix

The counter retires sel after the later of the reference edge and fb (`doc/notes/select-counter.md`), and the detector cuts any one-sided pulse (`doc/notes/pfd-one-sided-cut.md`). The loop bench now fails when its first compared window is more than 10 % from 55.6 ps, and its presets correct vctrl by secant over up to four whole-core probes. On the tree before the line with the op-amp V-I, the ff loop locked in 15.98 ns with a 3.36 ps injected-cycle error from a 54.08 ps start (loop bench at ff, N = 8, 4 ps step, schematic). The figures of the present tree are in the README's results table.
