# Select counter

sia_ctr opens the injection window. Once every N ring cycles it raises sel, so the mux takes the reference edge in place of the ring's own edge, and it drops sel again once both the reference edge and the ring edge it replaced have arrived. It also retimes the logic's park and inject onto the reference falling edge and gives the detector its enable. The block has 166 transistors, one resistor and the wire loads.

## Counter

Four TSPC flip-flops (q0 to q3) count the falling edges of the ring tap `clk` (the sia_line net `out`). That edge follows each fb rising edge, and the injected edge is one of them too, so a reference cycle holds exactly N of them. The flops run a Johnson sequence whose feedback sets the modulus:

| N | r1 r0 | q0 next | Sequence from the park state |
|---|---|---|---|
| 6 | 0 0 | not (q1 or q2 or q3) | 0001 0000 1000 1100 0110 0011 |
| 7 | 0 1 | not (q2 or q3) | 0001 0000 1000 1100 1110 0111 0011 |
| 8 | 1 0 | not q3 | 0001 0000 1000 1100 1110 1111 0111 0011 |

A fifth flop, arm, is set on the edge that leaves 0011, so arm is high for exactly the ring cycle before each injection. While run (inject retimed and not park) is low, every flop loads the park state 0001 and arm stays low, so the counter neither launches in free run nor starts out of step after park. The stage-3 nodes are dynamic while `clk` is high; the longest such hold is a fallback window of about 0.5 ns.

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

If no reference edge comes, node c discharges through a 240 kOhm resistor into the gate of a 16-fin NMOS, and sel is retired after about 0.5 ns, so the ring keeps running with one stretched cycle in every N. We made the capacitance a gate rather than an ideal capacitor so that the delay follows res_scale and the devices but not cap_scale. With an ideal 2 fF capacitor and 200 kOhm the delay was 0.52 ns at tt and 0.37 ns at ff (schematic, a lost-reference deck run by hand at each corner). c is held charged in park and until the first injected edge after it (holdr, a latch on hold that opens while ref is high), because after the park release sel stays high for 1 ns waiting for that edge. The timer's pull-up on selb goes through the launch cut (see Fallback timer against the launch).

## Modes

park and inject pass through master-slave flip-flops of transmission gates and inverters with clocked keepers, open on ref high and ref low, so they change about 40 ps after a reference falling edge, 1 ns away from any injection. The detector enable is a latch of the same kind that follows run while sel is low and is cleared through its keeper by hold, so it changes only when sel falls and is low in park.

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

## Timing

These figures come from the select bench (`signoff sim signoff/siatick.toml select --corner C`) on the schematic, with the ring tuned to N times the reference at N = 6 and 8 through the bench's own band and vctrl search, and the worst of the starts on time.

| Quantity | tt | ss | ff |
|---|---|---|---|
| sel rise before the replaced fb rise (ps) | 106.4 | TBD | 110.2 |
| sel fall after the injected reference edge (ps) | 44.2 | TBD | 29.4 |
| sel fall after the fb edge (ps) | 29.2 | TBD | 23.2 |
| pfd_en rise after the sel fall (ps) | 22.7 | TBD | 17.2 |
| fallback delay (ns) | 0.477 | TBD | 0.509 |
