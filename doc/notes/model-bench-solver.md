# Model bench: solver stalls

The model bench runs about forty transients and two DC analyses at each corner, and each of them stalled at least once while the bench was built. Every case below is a "timestep too small" or a failed operating point in the bench's own decks, seen with `signoff sim signoff/siatick.toml model --corner C`, schematic.

| Deck | What was seen | Cause | Fix |
|---|---|---|---|
| Ring | Runs with a step of 8 ps stalled at tt on node vctrl; at ff runs at 2.9 to 3.9 ps stalled there too, seven of 22, and one code 0 run at 2.5 ps | the V-I's input on a 1 kΩ source resistance with long steps; a 100 fF capacitor on vctrl did not help | step at most 2.5 ps, and a run that still stalls is rerun at 1 ps |
| Ring | A run was rerun as stalled although it had reached its stop time | the stop time was written with six digits and compared with the full number | nine digits, compared within 1e-5 |
| Charge | At a 2 ps step the run stalled in a kit flop's parasitic node; 3 ps and 1 ps ran through | the extracted flop with long steps | 3 ps, and a rerun at 1 ps if it stalls |
| Pump currents | The DC sweep with ten pump copies in one deck found no operating point; alone, the sweep failed at 0 V | floating vctrl nodes of the disabled copies; at 0 V the V-I carries no current | two pumps in their own deck, operating point at mid-rail first, sweep from vdd down to vdd/20 |
| Leakage | Started from zero supply with `uic`, the run stalled on the static-level buffer at 34 ps at ff with steps up to 0.25 ns | long steps on the supply ramp | start from the operating point (gmin stepping completes after KLU's first singular matrix), three pump copies, steps of at most 20 ps |

The operating points of the pump decks print singular-matrix warnings before gmin stepping converges. The bench accepts those two decks only when the log says that gmin stepping completed and shows no error, abort or failed step, and it checks that the leakage run reached its stop time.
