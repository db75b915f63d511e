# Select retire came after fb fell

## Cause

The first sia_ctr retired sel through four long-channel inverters after out fell with sel high. In a bench-aid run at tt (schematic, ring free-running at 5.0 GHz, N = 8) sel fell 88 ps after the injected reference edge, while fb, which follows the injected edge by half a ring period, started to fall about 70 ps after it. The mux then held out low past the point where the ring wanted it high, so the half period after each injection was stretched by a few picoseconds, and the counter's clear was released close to the next clock edge.

## Fix

The delay chain was cut to two long-channel inverters. The same run at 4.09 GHz now retires sel 74 ps after the reference edge (tt, schematic), about 50 ps before fb falls. At 6 GHz (ff) the margin is smaller, so the retire delay must not grow again.

The present sia_ctr has no delay chain either. It retires sel through a NAND of ref and fb, about 30 ps after whichever of the two edges comes last, so neither a late ring nor a late reference is cut off (see Select counter).
