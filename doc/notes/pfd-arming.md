# Own flops that armed too late

## What was seen

The first own-device detector flop kept its node y low while the flop was reset and precharged it only after rstn rose. At ss the window opened 60 ps before the first edge and the flops were still not armed: the zero-error window gave no pulse at all, and a +60 ps window gave a dn pulse only (pfd bench sweep deck, ss, schematic). In the same run uy stopped at 0.33 V when ref rose, and upq hung near 0.45 V, a half-set flop.

## Cause

Arming took four gate delays after sel rose: selb fell, rstn rose through a stack of three PMOS devices, the flop reset fell, and y charged through two PMOS devices in series. At ss that was 60 to 70 ps.

## Fix

y is now armed whenever its clock is low and no clear is pending, also between windows. Outside the window a clock edge disarms y through a stack gated by selb, and sel sits in the output stack and holds q high through a pull-up, so the output cannot move before the window opens. The first clock edge inside the window then sets the flop with no gate delay from sel. The clear from both flops or the timer (cut) disarms y, and q rises only once y is low, so the clear cannot race a clock edge.
