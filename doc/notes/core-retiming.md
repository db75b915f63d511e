# Core: every control on one reference edge

The logic changes band, r, park, inject, cp_en and preset on one clk rising edge, a sia_div2 delay after a reference rising edge. Inside the core, sia_ctr has always taken park and inject on the next reference falling edge with its own flops, while the other controls reached the ring's banks, the counter and the pump straight from the logic, about 0.75 ns earlier. A ratio write while locked could then change the counter's modulus in the middle of a count. The core now retimes those ten bits in `sia_sync`, onto the same falling edge, so all six controls change together.

## The block

`sia_sync` is one static latch a bit, transparent while the reference is low. The logic only moves its outputs while the reference is high, so each new level waits in front of the latch and passes on the falling edge. A latch costs 8 devices a bit (two pass gates, an inner inverter and an output inverter sized to its load), against 16 for a flop like sia_ctr's, and the whole block has 86 devices with its two reference inverters.

| Port | Direction | Function |
|---|---|---|
| ref | in | The kit-driven reference, the one sia_div2 takes |
| cp_en, preset, r0, r1, b0 to b5 | in | Controls from the logic |
| cp_en_sync, preset_sync | out | To sia_cp |
| r0_sync, r1_sync | out | To sia_ctr |
| b0_sync to b5_sync | out | To the banks of sia_line and sia_refline |

The latches take the core's ref input rather than ref_shaped, for two reasons. The two reference stages' load is matched to fb, which sets the injected-cycle error, and a latch closing on the later ref_shaped edge would eat into its own hold time. The price is that park and inject, which sia_ctr takes after the reference stages, land 50 to 60 ps after the latches' outputs, and this is most of the skew below.

The hold side is the reference rising edge. The latches close two inverters after it, and the logic's outputs must not move before then. In the loop deck they move a sia_div2 delay and the co-simulated logic's own delay (10 ps in d_cosim, the bridge's 15 ps ramp and a kit buffer) after that edge, which leaves 32 ps at tt and 34 ps at ss. A synthesized flop's clock-to-output is longer than the deck's, so the margin can only grow there, but the logic's flow is not built yet and has not checked it.

cp_en is the exception to the one-edge rule. The watchdog clears it at once when clk stops, with the reference stopped at either level, so its latch feeds a NAND that also takes the logic's cp_en directly. A low then reaches the pump at once and is stored by the keeper, while a high still waits for the falling edge. The other latches are static and hold their state with the reference stopped.

## Figures

Both runs are the loop bench on the schematic at N = 8, with the control logic co-simulated:

```
signoff sim signoff/siatick.toml loop --corner tt --at ratio=8 -j 1
signoff sim signoff/siatick.toml loop --corner ss --at ratio=8 -j 1 --out build/signoff/ss
```

The bench checks that the tree's netlists match the digest in the mismatch table, and the netlists changed. For these two runs only, the table's digest line was rewritten to the new tree's, and that change was not committed. The table still holds the seeds chosen on the earlier netlists.

| Figure | tt | ss | CI run of ca47787, tt / ss |
|---|---|---|---|
| lock_ns | 35.96 | 45.95 | 35.96 / 45.95 |
| injected_error_ps | 5.41 | 9.313 | 5.578 / 9.263 |
| loop_gain | 0.1282 | 0.1034 | 0.1296 / 0.103 |
| dropout_cycles | 8 | 9 | 8 / 9 |
| power_mw | 0.3535 | 0.2724 | 0.3528 / not held |
| control_skew_ps | 57.90 | 55.81 | |
| control_delay_min_ps, max | 37.04, 99.10 | 50.24, 111.53 | |
| control_hold_ps | 31.59 | 34.16 | |
| Loop simulation, minutes | 6.9 | 6.7 | 5.3 / 5.1 |
| Whole bench, wall and CPU minutes | 9.9, 9.9 | 9.7, 9.7 | 8.0 / 7.9 |

The two runs went side by side, with other simulations on the machine (load average about 3), so the time is an upper bound. The loop simulation took about 1.5 minutes more than in the CI run, still well inside the 15 minutes a transistor loop run may take.

control_skew_ps is the largest spread of the retimed controls that one clk edge launched, measured where the core's blocks take them (park and inject inside sia_ctr). The widest edge is the injection edge, where park falls and inject and cp_en rise: At tt cp_en arrives 41 ps after the falling edge of the core's ref input, and inject and park 90 and 99 ps after it. The delays are counted from the falling edge of the core's ref input after each launch, so a control that slipped through on the rising edge would read about -1 ns. The project row holds the skew under 250 ps, one 4 GHz output period and a quarter of the reference's low half.

In this run the logic moves the band bits (band 12 at tt, two bits; band 1 at ss, one bit), r1 on the first clk edge out of reset, park, and the injection edge. The bench's wrapper holds keep_vctrl and N = 8, so preset never moves and r never moves together with another control. Those cases are covered only by the short run below.

## Reference stopped

A short run of sia_sync alone at tt, from a scratch deck outside the tree, checked the stopped reference. The inputs came through kit buffers, the outputs carried the six banks and five-fin gate loads on cp_en_sync and preset_sync, and the reference was stopped high from 7 to 15 ns and low from 20 ns on. It took 25 s.

| Event | Result |
|---|---|
| cp_en, preset and b5 rise at 3.117 ns, reference high | Outputs at 4.060, 4.055 and 4.063 ns, after the falling edge at 4.021 ns |
| cp_en falls at 9.018 ns, reference stopped high | cp_en_sync falls 17 ps later |
| b3 rises at 9.517 ns, reference stopped high | b3_sync stays low until the falling edge at 15.021 ns, then rises at 15.063 ns |
| cp_en falls at 24.018 ns, reference stopped low | cp_en_sync falls 12 ps later |

## Not run

The loop bench at ff, the step bench (whose transistor run uses the same core, now with the bench's controls retimed), and the wire-load and crossing runs were not made. The model bench's own decks do not include sia_core. The model tables and the mismatch table record a digest of the netlists, so they must be regenerated (`make model-params`, `make mismatch`) before the logic, step and loop benches accept them again.
