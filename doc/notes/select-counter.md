# Select counter

sia_ctr opens the injection window. Once every N ring cycles it raises sel, so the mux takes the reference edge in place of the ring's own edge, and it drops sel again once both the reference edge and the ring edge it replaced have arrived. It also retimes the logic's park and inject onto the reference falling edge and gives the detector its enable. The block has 166 transistors, one resistor and the wire loads.

## Counter

Four TSPC flip-flops (q0 to q3) count the falling edges of the ring tap `clk` (the sia_line net `out`). That edge follows each fb rising edge, and the injected edge is one of them too, so a reference cycle holds exactly N of them. The flops run a Johnson sequence whose feedback sets the modulus:

| N | r1 r0 | q0 next | Sequence from the park state |
|---|---|---|---|
| 6 | 0 0 | not (q1 or q2 or q3) | 0001 0000 1000 1100 0110 0011 |
| 7 | 0 1 | not (q2 or q3) | 0001 0000 1000 1100 1110 0111 0011 |
| 8 | 1 0 | not q3 | 0001 0000 1000 1100 1110 1111 0111 0011 |

A fifth flop, arm, is set on the edge that leaves 0011, so arm is high for exactly the ring cycle before each injection. While run (inject retimed and not park) is low, every flop loads the park state 0001 and arm stays low, so the counter neither launches in free run nor starts out of step after park. The stage-3 nodes are dynamic while `clk` is high, and the longest such hold is a fallback window of about 1.5 ns.

## Launch and retire

sel is launched by the fb falling edge half a ring cycle before the edge it replaces. fb_n (fb inverted) and arm pull selb low through a two-device stack, and sel is selb inverted, so selb always falls first and the mux never sees sel and selb high together at the rise. arm changes only on `clk` falling edges, which come while fb is high, so the launch stack never sees it move. Launching on fb rather than on `out` saves the mux delay and leaves the launch timing independent of the mux's load.

selb is a static latch. It is held low through sel and held high through sel and the launch cut, and four things move it:

| Event | Drives selb | Condition |
|---|---|---|
| launch | low | fb falls while arm is high |
| park | low | hold |
| retire | high | ref and fb both high, not in park |
| fallback | high | timer expired and the launch released |

The retire is a NAND of ref, fb and not hold, so sel falls about 30 ps after whichever of the two edges comes last. An early ring keeps its window open until the reference arrives, and a late ring keeps it open until fb arrives. The first loop retired a fixed delay after the reference and lost late fb edges at ff (see Loop stuck at ff).

## Fallback timer

If no reference edge comes, node c discharges through a 1 MOhm resistor into the overlap and junction capacitance of a 32-fin NMOS that is held off, and sel is retired after about 1.5 ns, so the ring keeps running with one stretched cycle in every N. The architecture asks for about 0.5 ns, which the first timer (240 kOhm) gave. We lengthened it so that a ring stalled by one missing reference edge is injected back in phase two windows later instead of losing step (see One missing reference edge). The capacitance is a device rather than an ideal capacitor so that the delay does not follow cap_scale. With an ideal 2 fF capacitor and 200 kOhm the delay was 0.52 ns at tt and 0.37 ns at ff (schematic, a lost-reference deck run by hand at each corner). It is an off device (gate at vss, source and drain on c) rather than a gate on c, because a gate's charge follows the threshold and took the delay outside the window that the missing edge needs at two crossings of the corner ranges (see Fallback timer at the crossings). c is held charged in park and until the first injected edge after it (holdr, a latch on hold that opens while ref is high), because after the park release sel stays high for 1 ns waiting for that edge. The timer's pull-up on selb goes through the launch cut (see Fallback timer against the launch).

## Modes

park and inject pass through master-slave flip-flops of transmission gates and inverters with clocked keepers, open on ref high and ref low, so they change about 40 ps after a reference falling edge, 1 ns away from any injection. The detector enable is a latch of the same kind that follows run while sel is low and is cleared through its keeper by hold. It is low in park, and after park it rises only as a window closes.

| Signal | Changes | Meaning |
|---|---|---|
| hold | after a reference falling edge | park retimed: sel forced high, counter held |
| run | after a reference falling edge | inject retimed and not park: the counter counts |
| holdr | after a reference rising edge | hold delayed to the injected edge: timer held |
| pfd_en | when sel falls | run, cleared by hold |

After the park release sel stays high, the first reference rising edge is the first injected edge, and sel retires at once because fb is already high then. pfd_en rises as that window closes, so the first window that compares has the detector enabled.

## Ports

| Port | Dir | Function |
|---|---|---|
| clk | in | ring tap, the sia_line net `out` |
| ref | in | reference |
| fb | in | ring output, launches sel on its falling edge and retires it with ref |
| park | in | hold sel high, the ring follows the reference |
| inject | in | inject once every N ring cycles |
| r0, r1 | in | ratio, N = 6 + 2 r1 + r0 |
| sel, selb | out | mux select, selb first at the rise |
| pfd_en | out | detector enable |

## Select bench

The bench starts the ring from park ten times: on time, early and late by one step plus one count, and early and late by 150 ps, at N = 6 and 8, with park and inject arriving at a different point of the reference period each time. One step plus one count is T_ref (step + 1/(16 N)). The step is the larger relative change of the ring period at mid-rail from the ratio's band to either neighbour, from the bench's own free-running rings, and one count is 1/(16 N) because the search counts the ring divided by 16 over 256 reference cycles against 16 N. At ss with the doubled stage and its bank that gives 102 and 127 ps at N = 6 and 8, at tt on this tree's bank 82 and 135 ps (the 7 to 8 carry), and at ff 42 and 62 ps.

Each start compares one window, and the late start one step plus one count off two. A start passes when every window holds one reference and one fb edge, every cycle N fb edges, the ring's detuning (N times its period measured between injections, less T_ref) reaches the target, and each window reads that detuning plus the on-time offset within 5 ps. The offset is the mux's ref-to-fb skew and moves by up to about 3 ps from band to band, which is why the tolerance is 5 ps.

## Timing

The select bench (`signoff sim signoff/siatick.toml select --corner C`, schematic) prints these from its starts with the ring on time at N = 6 and 8: the least time from sel rising to the replaced fb edge and from each edge to sel falling, the longest time from the sel fall to pfd_en rising, and the mean fallback window once the reference has stopped. The bench finds the band and vctrl for each start itself. On this tree's line no band reaches 4 GHz at ss, so the ss column comes from the same bench on a copy of this tree with the doubled stage, the 0.545 fF bank unit and its V-I (see Delay line band plan). The two crossings come from `signoff sim signoff/siatick.toml select_short --corner ss --at temp=-40 --at res_scale=0.85 --at cap_scale=0.85` and `--corner ff --at temp=125 --at vdd=0.665 --at res_scale=1.15 --at cap_scale=1.15` on that copy, one start on time at N = 8 and one fallback window each.

| Quantity | tt | ss | ff | ss, -40 C, R and C 0.85 | ff, 125 C, 0.665 V, R and C 1.15 |
|---|---|---|---|---|---|
| sel rise before the replaced fb rise (ps) | 106.5 | 104.4 | 110.3 | 104.1 | 107.8 |
| sel fall after the injected reference edge (ps) | 45.8 | 41.8 | 29.6 | 52.7 | 40.9 |
| sel fall after the fb edge (ps) | 29.2 | 36.3 | 23.4 | 33.3 | 28.3 |
| pfd_en rise after the sel fall (ps) | 22.7 | 31.1 | 17.2 | 27.6 | 21.9 |
| fallback delay with 240 kOhm (ns) | 0.477 | 0.471 | 0.509 | 0.411 | 0.598 |

With the 1 MOhm timer into a 16-fin gate the select bench gave a fallback delay of 1.526 ns at tt, 1.451 ns at ss and 1.715 ns at ff, and 1.169 and 2.155 ns at the two crossings above. With the off device of 32 fins in place of the gate it gives 1.524 ns at tt, 1.764 ns at ss and 1.320 ns at ff (`signoff sim signoff/siatick.toml select --corner C`, schematic, circuits of commit d1e08e0), with 25, 24 and 26 ring edges in 10 ns without reference, and its other rows unchanged. The shortest case gives 1.33 to 1.89 ns over six crossings (`make crossings`, see Crossings of the corner ranges). The longest wait for a real reference edge is in the start with the ring 150 ps early, about 105 + 150 ps after sel rises, so the timer never retires a window that a reference edge would close.

A ring that is early by one step plus one count or by 150 ps, or on time, reads its detuning less the on-time offset within 3.3 ps at every corner run. A late ring is limited by the ring itself (see Late ring edges).
