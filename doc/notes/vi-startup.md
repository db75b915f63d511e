# V-I settling after power-up

## What was seen

With the first amplifier bias of the op-amp V-I (one 80 nm PMOS fin into an 8-fin NMOS diode, 2-fin tails, 100 fF on vg), the model bench's charge deck at tt put +3.0 mV on vctrl in its zero-error window, 4.4 ns after the supply ramp, against +0.55 mV for the previous V-I. The fit then read late and early charge gains of 0.099 and 0.155 mV/ps and a 10.8 ps offset (`signoff sim signoff/siatick.toml model --corner tt`, schematic). A transient of the V-I alone from power-up showed icp at 6.8 of its 9.6 uA 4 ns after the ramp.

## Cause

vg starts at vdd, because its compensation capacitor is tied to vdd, and the amplifier has to slew it down about 0.26 V to where M1 carries vctrl / R1. The tails carried a quarter of the bias current, so the slew took about 5 ns.

## Fix

The bias diode is now as wide as the tails (2 fins), so each tail carries the whole bias current, and vg carries 50 fF. icp is within 0.1% of its final value 2 ns after the ramp at tt, ss and ff, and a 10 mV step on vctrl settles in about 1 ns with under 10% overshoot (exploration decks in the gain work folder, schematic). The model's zero-error window now moves vctrl by 0.44, 0.45 and 0.57 mV at tt, ss and ff, and the late and early gains agree within 5% at every corner.

At ss and -40 C the V-I still settles within 2 ns, but the pump's replica loop (40 fF on its vbn, tails at a third of I_icp) takes about 6 ns, so the first two compared windows of the model's charge deck see almost no down current there. That crossing is listed in vi-gain.md.
