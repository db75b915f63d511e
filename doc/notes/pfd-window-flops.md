# Lock-window flops missed their clock

Two faults showed up while bringing up the far flag (bench `pfd`, corner tt, schematic, short debug decks).

The window flops were first clocked by up and dn. Once the reset pulse was cut to about 26 ps, those pulses were too narrow for the kit flop to capture anything, so far stayed high at zero error. They are now clocked by the detector flops' own set state (an inverter on each QN), which stays high until the flops are reset.

The hold flop first captured on the sel falling edge. The decision path (ref, detector flop, window flop, NAND) takes about 110 ps after the later edge, while sel falls 70 ps after it, so far always showed the previous window. The capture clock now comes from sel through nine weak inverters (about 85 ps at tt), and the window flops are set only after two more stages. Their set is released as soon as sel rises, through a NAND with armb, so the next window's edges never meet a flop that is still held.
