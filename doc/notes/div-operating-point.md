# Divider benches and the operating point

## What we saw

The first divider deck (a kit BUFx2 driving sia_presc and a lone sia_div2) could not find an operating point at tt. Gmin stepping and source stepping both failed, and the transient stopped with "timestep too small" before it started.

## Cause

A TSPC stage leaves one node floating in each clock phase (the stage 3 output while the clock is low), so the DC solution is only set by leakage. The kit buffer's parasitic network is hard to converge on its own, and the two together defeat ngspice's homotopies.

## Fix

The divider and buffer benches skip the operating point (`uic`) and ramp the supply from zero over 200 ps, with the clock starting after the ramp. This is also a power-up from an all-low state, which the divider has to survive without a reset.

sia_div2 has no reset and needs no particular start state. We started a lone divider at tt and 4 GHz from all 16 combinations of its three dynamic nodes (n1, n2, q) high or low and of the clock level, and it divided by two from the first or second clock edge in every case (schematic). Its phase after power-up is arbitrary, which does not matter for the band count or the 250 MHz logic clock.

## A second failure at 8 GHz

At ff, the first bench's 8 GHz run stopped with "timestep too small" on an internal node of the kit BUFx2 while the source edges were 12.5 ps (a tenth of the period). With 20 ps source edges it ran to the end. The present bench drives the prescaler from a free-running ring instead of a source, so the ring sets the edges.

## The deck at a 2 ps step

The divider deck stopped with "timestep too small" at exactly 16 ns at tt and at ss whenever the largest step was 2 ps, on a different node each time (inside a kit cell, on vctrl, in a stage). 16 ns is the eighth falling edge of the reference pulse, and moving the pulse by 0.1 ns moved the failure with it. At 1 ps every corner runs to the end, so the deck uses 1 ps.
