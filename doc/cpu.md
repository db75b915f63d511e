# Simulation cost

Every block is simulated with the kit's BSIM-CMG models compiled with OpenVAF, one thread an ngspice run. The budget (design review, F8): a transistor loop run at most 15 core-minutes a corner, a block bench at most 5, the whole of `.ci/run` within 45 minutes on 8 cores and within 200 core-minutes of simulation.

## The last CI run

CI_RUN

| Part | Bench | Corner | Minutes |
|---|---|---|---|
| faults/lock_blocks_run_with_pump_off | logic | tt | 0.3 |
| faults/model_filter_cap_small | model | ff | 3.9 |
| faults/model_filter_cap_small | model | ss | 3.9 |
| faults/model_filter_cap_small | model | tt | 3.9 |
| spec | buffer | ff | 2.1 |
| spec | buffer | ss | 2.3 |
| spec | buffer | tt | 2.2 |
| spec | divider | ff | 4.0 |
| spec | divider | ss | 3.4 |
| spec | divider | tt | 4.0 |
| spec | line | ff | 2.8 |
| spec | line | ss | 3.7 |
| spec | line | tt | 3.3 |
| spec | logic | tt | 0.4 |
| spec | loop | ff_ratio_8 | 15.7 |
| spec | loop | ss_ratio_8 | 13.1 |
| spec | loop | tt_ratio_8 | 14.3 |
| spec | model | ff | 3.1 |
| spec | model | ss | 3.4 |
| spec | model | tt | 3.2 |
| spec | mux | ff | 1.2 |
| spec | mux | ss | 1.1 |
| spec | mux | tt | 1.2 |
| spec | pfd | ff | 2.7 |
| spec | pfd | ss | 2.6 |
| spec | pfd | tt | 2.5 |
| spec | reset | tt | 0.0 |
| spec | select | ff | 5.2 |
| spec | select | ss | 4.8 |
| spec | select | tt | 5.9 |
| spec | step | ff | 22.5 |
| spec | step | ss | 22.0 |
| spec | step | tt | 23.2 |
| all | | | 188.0 |

## The loop's time step

The loop runs at a 4 ps step with `reltol=1e-3 abstol=1e-10` and KLU. The same loop at tt and N = 8 was run at half the step (2 ps, presets and loop) on this tree (`signoff sim signoff/siatick.toml loop --corner tt --at ratio=8` with `--step-ps 2` added to the command in a scratch copy of the configuration, schematic):

| Figure | 4 ps | 2 ps |
|---|---|---|
| lock_ns | 39.97 | 39.97 |
| injected_error_ps | 1.44 | 1.17 |
| loop_gain | 0.1585 | 0.159 |
| settled_error_ps | -10.00 | -10.55 |
| power_mw | 0.306 | 0.3052 |
| start_error_ps | 54.98 | 54.89 |
| loop time (s) | 763 | 1397 |

The lock time and gain agree; the settled error and the injected-cycle error move by about half a picosecond, well inside their rows. Both runs shared the machine with six to eight other simulations.

## Where the loop's time goes

A 1.5 ns slice of the first loop at tt was rerun with each block replaced by a resistor. The first detector, built from 37 kit cells, took 49 % of the time and the first counter 19 %; the two kit flip-flops of the next detector brought 2,236 parasitic elements and 32 % of the loop's time. The detector and counter are now own devices (sia_pfd, the TSPC sia_ctr), and the bench's drivers are the kit's schematic cells without parasitics (`spicekit.kit_schematics`), because the extracted cells' milliohm resistors slowed the first loop runs by more than 40 times.
