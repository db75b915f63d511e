# Pump enable undefined in park

## Cause

pfd_en is clocked only when sel falls, and sel stays high for the whole of park. After power-up the enable flop therefore kept whatever state it woke in, and a bench-aid run at tt (schematic) showed pfd_en high through park before any injection.

## Fix

The enable's output gate also takes the park hold, so pfd_en is low whenever the counter is parked. The slave keeper is driven from that output, so the cleared state is written back into the slave during park, and pfd_en stays low after the park release until the next sel fall.
