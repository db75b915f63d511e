# Pump enable undefined in park

## Cause

pfd_en is clocked only when sel falls, and sel stays high for the whole of park. After power-up the enable flop therefore kept whatever state it woke in, and a bench-aid run at tt (schematic) showed pfd_en high through park before any injection.

## Fix

The enable's output gate also takes the park hold, so pfd_en is low whenever the counter is parked. It still changes only on a sel falling edge once park is released.
