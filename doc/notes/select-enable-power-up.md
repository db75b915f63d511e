# Pump enable undefined in park

## Cause

pfd_en is clocked only when sel falls, and sel stays high for the whole of park. After power-up the enable flop therefore kept whatever state it woke in, and a bench-aid run at tt (schematic) showed pfd_en high through park before any injection.

## Fix

The enable takes the park hold. In the present sia_ctr it is a latch that follows run while sel is low, and its keeper is a NOR with hold, so park clears it whatever state it woke in. After the park release sel stays high until the first injected edge, so the latch keeps the cleared state and pfd_en rises only when that window closes.
