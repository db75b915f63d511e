# Closing the loop on bench aids first

Before the transistor blocks existed we closed the loop on behavioural stand-ins kept under `bench/aids/`: smooth B-source models of the stage, bank, mux, V-I, pump, detector and buffer, and XSPICE gates for the counter and the divider. `bench/loop.py --aid CELLS` swapped any set of cells for their aids and printed its figures with an `aid_` prefix; signoff never ran it.

## What went wrong

- The first counter aid ran in Icarus through d_cosim. Every edge reached the logic about 1 ns late, because `adc_bridge` has 1 ns rise and fall delays by default. Each edge also fired twice, once through the unknown state. We set the bridge delays to 1 ps and rebuilt the counter from XSPICE flip-flops and gates, since an Icarus model can only be instantiated once per ngspice process and the divider needs five.
- With the aids and the kit's extracted buffer cells in one deck, ngspice took minutes per nanosecond. The milliohm resistors of the extracted cells beside the stiff behavioural nodes made the step collapse. Aid runs now drive the core through plain resistors.
- A whole-core aid run still crawled once the counter aid ran with the divider aids at band 16, and we did not find why. We moved on to the transistor blocks, which were ready by then, so the loop was never closed on aids alone. The ring, counter and detector aids were each run in smaller decks (ring alone, ring with counter, detector with pump and buffer) and behaved.

The aids and the `--aid` option were removed once the loop ran on transistors with the control logic co-simulated, because nothing used them any more.
