# Solver stalls at ff

## What was seen

At ff (-40 C, 0.735 V) some runs of the ring with the counter stopped with "Timestep too small ... trouble with node hi", where hi is the kit inverter output that ties the static inputs high (band bits, V-I enable, ratio bits). With a 3 ps step six of twelve free-running ring decks stalled, none of them at 2 ps, but in two select bench runs at ff two of twenty starts stalled at 2 ps and one of those again at 1.5 ps. The node named changes when the ties are rearranged (lo when only the band bits were tied low, hiv when the V-I enable had its own inverter), and the stalls come at a bank switch's drain crossing zero volts while the ring switches.

## Cause

The kit's gate-tunnelling current: with igcmod set to 0 in a copy of the ff model card the same deck ran to the end, with igbmod or gidlmod off it still stalled. Larger capacitors on the tie nodes, rshunt, gmin and itl4 did not help. Gear integration, a tighter Newton tolerance (reltol 5e-4, vntol 1e-7) or a smaller step each got past some stalls and not others.

## Fix

The benches run at 2 ps, and a run that stalls is run again once with reltol 5e-4 and vntol 1e-7 and, if it stalls again, at 1.5 ps (bench/injection.py). A stall is never read as a result: the run that stalled is dropped and the bench prints the rerun's figures, or fails when the last rerun stalls too. The other benches that run the line at ff can meet the same stall.
