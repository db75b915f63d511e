# PFD reset pulse too long

The first sia_pfd took up and dn straight from the detector flops and reset them through RESETN. The kit flop's reset-to-QN path is slow, so up and dn overlapped by 96 ps at zero error (bench `pfd`, corner tt, schematic, deck `pfd_gain`). That is three times the 20 to 40 ps we want, and the whole overlap adds pump mismatch charge every cycle.

We now cut the outputs with logic instead of waiting for the flops. A NOR of the two QN outputs goes high once both flops are set, three inverters delay it, and the delayed signal gates the output NANDs. The flops are still reset from the undelayed NOR, but their slow release no longer shows at the outputs. The overlap at zero error came down to 26 to 31 ps at tt.
