# Detector bench at ss and -40 C

## What was seen

At the crossing of ss devices and -40 C the detector bench gave linear_to_ps = 25 against the linear_range row's 85 ps, with a charge gain of 0.0756 mV/ps and an offset of -13.4 ps (`make crossings`, bench `pfd`, schematic, commit d2b677d). Every other row of the bench held there, and linear_range held at the three other crossings (85 ps). The gain sweep's windows moved vctrl by +4.14 mV at zero error, +1.98 at +3 ps and +0.52 at -3 ps, where the line fitted over the later windows gives +0.38, +0.60 and +0.16 mV. From -25 ps out the steps lie on one line again, within the slope's own spread.

## Cause

The bench holds vctrl at mid-rail for two reference cycles (4 ns) before the first window, and at ss and -40 C the pump's replica loop takes about 6 ns from power-up to settle (see V-I settling after power-up). The first windows therefore pump up with too little down current to balance it, and the line fitted to them has the wrong offset, so the windows farther out miss it by more than 10 %. In the loop the pump is enabled only after the band search, microseconds after power-up, so the circuit itself is not at fault.

## Check

The same sweep with six reference cycles before the first window (a scratch copy of the bench's gain deck at that crossing, schematic) gave a charge gain of 0.0738 mV/ps, an offset of -5.2 ps and linear_to_ps = 85, and the zero-error window moved vctrl by 0.39 mV against the line's 0.38.

## Fix proposed

The detector bench should hold the preset for four reference cycles or more at every corner before its first window. That adds about 4 ns to each sweep deck, a few seconds a corner.

The model bench's charge deck has the same start at that crossing. `signoff sim signoff/siatick.toml model --corner ss --at temp=-40` (schematic, circuits of commit d1e08e0) fits late and early charge gains of 0.065 and 0.124 mV/ps with a 17.1 ps offset, and so prints bandwidth_low = 7.21 MHz against the row's 8 MHz. The two sides differ by a factor of 1.9 only because the first compared windows pump up alone, so that figure is not a measure of the loop, and the same longer preset is proposed for the model's charge deck.

## With the self-balanced pump

The pump no longer has a replica loop. At the same crossing the detector bench, with its two preset cycles, now stops in its DC pump deck before the gain sweep, and a copy of the bench without that deck gave linear_to_ps = 88 and an offset of -6.34 ps (schematic, commit 80232ac, see Detector pump deck at ss and -40 C). The model's charge deck was not run again.
