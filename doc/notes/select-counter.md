# Select counter

sia_ctr makes sel and selb for the injection mux. It is clocked by the mux output `out` (the sia_line port of that name), whose rising edge comes just after fb falls, half a ring period before the fb rising edge that an injection replaces. A TSPC stage launches sel on that edge, and selb comes straight from the stage with sel as its inverse, so selb always falls before sel rises. Once sel is high, the injected edge (out falling) discharges a small node c through three stacked transistors, and an inverter on c pulls the stage's precharged node low, which raises selb and retires sel. The stage then holds that state dynamically until its next clock edge resamples the count.

The block has 109 transistors, against 248 in the previous design. Most of the saving comes from the counter and from the mode storage.

## Counter

Four clocked-inverter flops (q0 to q3) shift on every out rising edge. The master of each flop is open while the clock is low, so its node then holds the complement of the previous bit, and the feedback and the launch decode read those nodes instead of extra inverters. The feedback into q0 sets the modulus:

| N | r1 r0 | q0 next |
|---|---|---|
| 6 | 0 0 | not (q1 or q2 or q3) |
| 7 | 0 1 | not (q2 or q3) |
| 8 | 1 0 | not q3 |

Starting from 0000, the count reaches 0001 after N - 1 clocks, and 0001 is the only state with q2 low and q3 high in all three sequences. The sel stage launches on the next clock when inject is set, and the same clock takes the counter from 0001 to 0000. For N = 8 the sequence is 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001. No clock reaches the counter while sel is high outside park, because the ring waits for the reference, so the count restarts at each sel fall without a clear. In free run the counter keeps cycling and the launch is simply not taken.

In park the counter is cleared in one reference cycle: q1 and q3 are pulled low and the twist gate forces q0 low, and q2 follows q1 on the next clock. A state that is upset outside park is not corrected until the next park.

## Modes

Each mode bit is stored in a latch of one pass transistor, an inverter and a keeper inverter that drives the storage node through 100 kOhm. A transistor keeper cannot be made weak in this kit, because a 80 nm channel still carries more than half the current of a 20 nm one. The pass devices are clocked by ref itself, an nmos for the phase open while ref is high and a pmos for the other, so the block needs no reference buffer.

| Signal | Latches | Changes |
|---|---|---|
| hold | park through a ref-low and a ref-high latch | just after a reference rising edge |
| injr | inject through a ref-high and a ref-low latch | on a reference falling edge |
| pfd_en | injr through a sel-high and a sel-low latch | when sel falls, low in park |

While hold is set, sel stays high and the ring follows the reference. hold falls just after a reference rising edge, which is the first injected edge, and sel leaves park through the ordinary retire. If park and inject change together between a falling and a rising reference edge, hold is released at that rising edge and injr rises half a cycle later. The first counted period then runs with injr set already, but pfd_en is only set at the second sel fall.

In park the output NOR of pfd_en is held low by hold, and the slave keeper writes that state back into the slave node. So pfd_en is still low after the park release and rises at the next sel fall.

If no reference edge comes within about 0.5 ns of sel rising, c discharges through 330 kOhm instead and sel is retired anyway, so the ring keeps running with one stretched period in every N.

## Ports

| Port | Dir | Function |
|---|---|---|
| clk | in | ring tap, connect to the sia_line net `out` |
| ref | in | reference |
| park | in | hold sel high, the ring follows the reference |
| inject | in | inject once every N ring periods |
| r0, r1 | in | ratio, N = 6 + 2·r1 + r0 |
| sel, selb | out | mux select, selb first at the rise |
| pfd_en | out | detector enable |

## Timing at tt

These figures come from a bench-aid run of the schematic at tt with the ring at 4.0 GHz and N = 8 (mux bench drivers, band 13, vctrl 0.2607 V).

| Quantity | Value |
|---|---|
| sel rise before the replaced fb rise | 74 ps |
| sel fall after the injected reference edge | 63 ps |
| sel fall after the park-release reference edge | 113 ps |
| pfd_en rise after sel fall | 53 ps |
