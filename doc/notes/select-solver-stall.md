# Solver stalls at ff

## What was seen

At ff (-40 C, 0.735 V) some runs of the ring with the counter stopped with "Timestep too small ... trouble with node hi", where hi is the kit inverter output that ties the static inputs high (band bits, V-I enable, ratio bits). With a 3 ps step two of four decks of eight free-running rings stalled, and at 2 ps six of forty starts in four select bench runs at ff did, one of them again at 2 ps with tighter tolerances and at 1.5 ps, which stopped that run. The node named moved when the ties were rearranged (lo, then a separate V-I enable, then ref once the ties went straight to the rails). It was always a node driven from the bench, a kit cell's output in every bench run and once, in a deck by hand, a 1 kOhm resistor.

## Cause

The kit cells that the benches use as drivers and loads come from the kit's schematic netlist, which gives their devices no junction area or perimeter. The stalls involve the kit's gate-tunnelling model: with igcmod set to 0 in a copy of the ff model card the same deck ran to the end, with igbmod or gidlmod off it still stalled. Larger capacitors on the tie nodes, rshunt, gmin, itl4 and Gear integration did not remove them. Why the resistor-fed node stalled as well is not understood.

## Fix

The benches give the kit cells' devices the junction areas of our own per-fin rule (bench/spicekit.py, kit_schematics). With that, the three decks that had stalled ran to the end at 3 ps, and none of four eight-ring decks at 3 ps stalled against two before. The benches run at 3 ps, and a run that stalls all the same is run again at 2 ps with reltol 5e-4 and vntol 1e-7 and then at 1.5 ps; a stalled run is never read. Other benches that drive the line through the kit's schematic cells can meet the same stall.
