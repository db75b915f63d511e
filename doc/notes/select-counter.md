# Select counter

sia_ctr makes sel and selb for the injection mux. It is clocked by the mux output `out` (the sia_line port of that name), whose rising edge comes just after fb falls, half a ring period before the fb rising edge that an injection replaces. A TSPC stage launches sel on that edge, and selb comes straight from the stage with sel as its inverse, so selb always falls before sel rises. The injected edge (out falling while sel is high) starts a fixed delay of a NAND and two long-channel inverters, and its output pulls the stage's precharged node low, which raises selb and retires sel. The stage then holds that state dynamically until its next clock edge resamples the count.

A four-flop Johnson counter of TSPC stages counts ring periods. It is cleared while sel is high, so each sel fall restarts the count. The ratio decode picks the state reached after 5, 6 or 7 clocks, and the sel stage launches on the next clock, which gives N = 6, 7 or 8 ring periods between injected edges.

## Ports

| Port | Dir | Function |
|---|---|---|
| clk | in | ring tap, connect to the sia_line net `out` |
| ref | in | reference |
| park | in | hold sel high, the ring follows the reference |
| inject | in | inject once every N ring periods |
| r0, r1 | in | ratio, N = 6 + 2·r1 + r0 (r = 3 is not decoded and gives no injection) |
| sel, selb | out | mux select, selb first at the rise |
| pfd_en | out | detector enable |

## Modes

park and inject are retimed on the reference falling edge by static flops, which hold their state if the reference stops. The park hold is moved once more to the reference rising edge, so it is released just after an injected reference edge, and sel leaves park through the ordinary retire. The first injected edge after park is therefore the reference rising edge that follows the retiming, and the counter counts N ring periods from there. With both inputs low, the counter runs but never launches, and the ring runs free.

pfd_en samples the retimed inject when sel falls, so the detector is never opened or closed inside a window. It is cleared while the counter is parked.

If no reference edge comes within about 0.5 ns of sel rising, a resistor-starved delay retires sel anyway, and the ring keeps running with one stretched period in every N.

## Timing at tt

These figures come from bench-aid runs of the schematic at tt with the ring at 4.09 GHz and N = 8.

| Quantity | Value |
|---|---|
| sel rise after fb fall | 49 ps |
| sel rise before the replaced fb rise | 74 ps |
| sel fall after the injected reference edge | 74 ps |
| least out level with sel rising | 0.94 vdd |
