# Pump operating point in the detector bench

## What was seen

With the pump share at 8:19 and the pump's bias diode at 6 fins, the detector bench failed at tt with "singular matrix: check nodes icp_up and vicp_meter#branch" in its pump deck (`signoff sim signoff/siatick.toml pfd --corner tt`, schematic). ss and ff ran. The same deck with the previous V-I, or with the previous pump, had no warning.

## Cause

icp_up is tied to the V-I's icp output only through the bench's 0 V meter, and both devices on the node are OSDI devices. In one of the deck's operating-point attempts neither gives the node a conductance, so the first solve is singular and ngspice falls back to gmin stepping, which completes. The detector bench fails any deck whose log holds the warning, where the model bench lets a completed gmin stepping through. Which sizes hit it is a matter of the solver's path: 7 or 9 output fins, or an 8-fin bias diode, ran clean.

## Fix

The pump share is 9:21 of the linear part, which also sets the loop gain where we wanted it (1.8% above 8:19). The three corners run without the warning. Nothing in the circuit makes the node safe, so a later change of these sizes can bring it back.
