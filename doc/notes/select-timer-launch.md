# Fallback timer against the launch

## What was seen

In a run by hand at tt with the ring about 134 ps late at N = 8, sel rose after the reference edge, the mux pulled out low at once and the ring's own edge never reached fb. fb stayed low, so the launch stack (fb_n and arm) kept pulling selb low. When the fallback timer expired half a nanosecond later its pull-up fought that stack and selb sat at 0.10 V until the reference fell, restarted the ring and released the launch.

## Cause

The timer's pull-up on selb went straight to vdd, while the launch only releases when fb rises. A ring that dies inside the window keeps the launch active for good.

## Fix

The timer's pull-up now feeds the node that the launch cut (fb_n or arm low) already gates, so a window whose ring has died stays open until the ring restarts, and selb never sits between the rails. This case lies beyond the late limit of the ring (see Late ring edges); the fix only keeps the latch free of a fight there.
