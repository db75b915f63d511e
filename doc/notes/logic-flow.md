# Logic: the stock OpenROAD flow

We take `sia_ctrl` through the stock ORFS flow on asap7 with the kit's LVT cells, the same threshold as the analog core. Yosys reads the RTL with its built-in slang front end and maps it to the slow library (CORNER = WC). Every step from the floorplan on loads the slow and fast libraries as two corners (CORNERS = slow fast), so placement, clock tree and routing repair both. The SDC sets a derate of 0.95 on early and 1.05 on late paths, which OpenSTA writes back into each stage's SDC, so it holds to the final report. The kit's libraries are characterised at 0.63 V and 100 C (SS) and 0.77 V and 25 C (FF), not at the specification's 0.665 V and 125 C or 0.735 V and -40 C, so the library corners stand in for the supply and temperature corners, and no library exists at the temperature extremes. HOLD_SLACK_MARGIN is 25 ps, because the flow's last slack can sit about that far from a timing of the same layout done one corner at a time.

## Constraints

| Item | Value | Source |
|---|---|---|
| clk | 4 ns | the 500 MHz reference divided by 2 |
| cnt_clk | 1.9 ns | code 0 at ff on the line bench, 8.37 GHz (range_high), over 16 is 523 MHz |
| Input delay, max and min | 36 ps and 19 ps | BUFx2_ASAP7_75t_L, slower edge at SS and faster edge at FF, 20 ps input slew, 5.76 fF load |
| Output delay, max and min | 36 ps and 19 ps | the same buffer on the core's side |
| Output load | 0.6 fF | the BUFx2 input pin, 0.52 fF at SS and 0.60 fF at FF |
| Input driver | BUFx2_ASAP7_75t_L, 20 ps input slew | |

clk and cnt_clk are declared asynchronous. The input of the first flop of each synchroniser (far, busy, watchdog and stall into clk, and window, heartbeat, arm, clear, slow_beat and stall_clear into cnt_clk) is a false path, and so is every path from far and rst_n. The SDC finds these flops by name and stops with an error when one is missing, so a renamed register cannot silently leave a crossing timed or untimed. The reset release through the two reset chains is timed as recovery and removal in each domain.

## Reading the result

OpenSTA 3.1 in this OpenROAD has no `-corner` option on `report_worst_slack`, and the flow's metrics give only the worst slack over both corners. `flow/corner_slack.tcl` runs as the flow's POST_FINAL_REPORT_TCL, after the final extraction, and writes `report_checks -format slack_only` for each corner and check. `flow/run.py` takes the worst group at each corner, requires both corners and both checks, and compares the worse corner with the flow's `finish__timing__setup__ws` and `finish__timing__hold__ws` within 0.5 ps. The routing figure is `detailedroute__route__drc_errors` from the router's metrics.

## Figures

From `signoff sim signoff/siatick.toml flow -j 1` on commit df92f51 (layout after the stock flow, parasitics from OpenRCX). An earlier run of the same flow files gave the same figures.

| Figure | slow | fast |
|---|---|---|
| Worst setup slack | 1490.3 ps (cnt_clk) | 1693.0 ps (cnt_clk) |
| Worst hold slack | 44.8 ps (clk) | 25.2 ps (reset removal) |
| DRC after routing | 0 | |

The router went from 141 violations after its first pass to 0 after its third. The block has 1,034 cells with 122 flops, 114 um2 of cells in a 241 um2 core, and no antenna violations. The run took 3 min 51 s of wall time and 232 s of CPU (217 s user, 15 s system), 0.97 GB at most.

## Planted fault

`tests/faults/cnt_clk_period_in_ns.patch` writes the cnt_clk period as 1.9, the figure in ns, in the ps SDC. The flow still completes (225 s), with 0 DRC and 18 ps of hold, and logic_setup fails with a setup slack of -0.353 ns. That was checked with `signoff run --only faults -j 1` on a temporary copy of the configuration in build/ that held this fault alone. Its clean comparison run, which re-simulated the whole specification, was stopped because of its cost, so the faults check as a whole has not been run here.

## Not run

The flow's `make lvs` fails as installed and is not used. No KLayout DRC of the GDS, no LVS, no gate-level simulation of the routed netlist and no equivalence check were run.
