# Simulation cost

Every block is simulated with the kit's BSIM-CMG models compiled with OpenVAF, and each device costs about 15 us per Newton iteration on this machine. The closed loop holds about 330 devices (the two kit flip-flops of the detector bring another 2,200 parasitic resistors and capacitors), runs at a 1 ps step and needs about 3 iterations a step.

## Closed loop

| Quantity | Figure | Run |
|---|---|---|
| Simulator rate, whole core | 4.4 ns of loop a minute (14 ms a step) | loop bench at tt, N = 8, with two other loop runs and four block benches on the same 8 cores |
| Loop run | 200 ns, 46 minutes | same run |
| Presets (band search and vctrl on the line alone, then one 9.4 ns probe of the whole core) | 3.5 minutes | same run |

A 1.5 ns slice of the loop at tt was rerun with each block replaced by a resistor to see where the time goes. The first detector, built from 37 kit cells, took 49 % of the time and the first counter (248 devices) 19 %. The detector was rebuilt around two kit flip-flops and own devices and the counter was cut to 109 devices. After that the detector takes 32 %, the pump 13 %, the dividers 15 %, and the rest is the ring, the V-I and the kit buffers that drive the bench inputs. Those buffers are the kit's schematic cells (`spicekit.kit_schematics`), because the extracted cells' milliohm resistors slowed the first loop runs by more than 40 times.

## Block benches at tt

| Bench | Wall time | Notes |
|---|---|---|
| line | 16 minutes (ss 30) | 192 free-running runs of the line; the step follows the period (period/120, at most 2 ps) |
| mux | 2.5 minutes | |
| select | 13 minutes (ss and ff about 20) | ten park-to-inject runs and one lost-reference run |
| pfd | 3.5 minutes | |
| buffer | 1.5 minutes | 21 runs (nominal and 20 seeds) |
| divider | 3 to 4 minutes | |

All of these were run while other benches shared the machine, so they are upper figures.

## What CI holds

signoff runs every bench at tt, ss and ff side by side, with the loop at N = 8. The longest item is the loop at each corner (about 50 minutes each, in parallel), followed by the planted pump fault, which reruns the loop at tt. CI is therefore expected near 100 minutes, against the 30 minutes aimed at and the 120 minutes allowed. The specification's two-run substitute (a behavioural settling run and ten reference cycles on transistors) would bring that down, and is the first thing to build if a later block makes the loop slower.
