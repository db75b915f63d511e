# PFD reset pulse too long

The first sia_pfd took up and dn straight from the detector flops and reset them through RESETN. The kit flop's reset-to-QN path is slow, so up and dn overlapped by 96 ps at zero error (bench `pfd`, corner tt, schematic, deck `pfd_gain`). That is three times the 20 to 40 ps we want, and the whole overlap adds pump mismatch charge every cycle.

We now cut the outputs with logic instead of waiting for the flops. The reset net rstn falls once both flops are set, one weak inverter turns it into cut, and cut ends both output pulses. The flops still reset from rstn, but their slow release no longer shows at the outputs. The overlap is set by the rstn pull-down (4 fins on the both input, it drives both RESETN pins) and the one-fin cut inverter. It came out at 22.7 ps at ff, 29.8 ps at tt and 37.3 ps at ss (bench `pfd`, reset_pulse_ps, schematic), so ff sets the lower bound and ss the upper one. With a large error the later side's pulse is about 2 ps narrower, which brings it to 19.6 ps at ff (40 ps error, sweep deck in the run folder, schematic).
