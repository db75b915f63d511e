# Lock-window flops missed their clock

The first far flag used two more kit flops to sample each detector flop's state at the other one's edge, and a third flop to hold the result. Two faults showed up while bringing it up (bench `pfd`, corner tt, schematic, short debug decks).

The window flops were first clocked by up and dn. Once the reset pulse was cut to about 26 ps, those pulses were too narrow for the kit flop to capture anything, so far stayed high at zero error. They were then clocked by the detector flops' own set state, which stays high until the flops are reset.

The hold flop first captured on the sel falling edge. The decision path (ref, detector flop, window flop, NAND) took about 110 ps after the later edge, while sel falls 70 ps after it, so far always showed the previous window. The capture clock was then taken from sel through nine weak inverters.

Both faults went away with the flops themselves. The present far latch (see Phase detector (sia_pfd), Lock window) decides while the detector flops are still set and needs no clock of its own, so there is neither a narrow clock pulse nor a capture time to meet.
