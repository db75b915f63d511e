# Loop model and its fits

The model in `model/` is the per-cycle loop of the architecture (section Loop). Each reference slot computes the phase error at the detector, e[k] = N T(b, v[k]) - T_ref + dphi_ref[k] + e_off, and moves the control voltage by v[k+1] = v[k] - (I_cp / C_f) e[k], with the pump gain carrying the circuit's sign and the side (fb late or early) of the error. The pump can't pull vctrl past its reach, a disabled pump lets vctrl droop, and the preset pulls it to mid-rail with its own time constant. Bandwidths come from H(z) = G z^-1 / (1 - (1 - G) z^-1) as a python-control system sampled at T_ref.

The bench `model` (`bench/model.py`) fits every figure at its own corner from short runs of the blocks in the tree, writes them to `params.toml` in its run folder, and then runs the model. `make model-params` keeps the tt table as `model/params_tt.toml` for the logic bench.

## What the bench measures

| Figure | Runs | How |
|---|---|---|
| Ring period T(b, v) | about 40 free-running line transients (mux, four stages, banks, V-I, output buffer with 20 fF, kit inverters for the counter, prescaler and detector clock inputs) | mean of 3 periods after 2, at a step of T/100 (at most 2.5 ps) |
| Bit weights | codes 0, 1, 2, 4, 8, 16 and 32 at mid-rail | the period each bit adds |
| Voltage dependence | the band nearest each target (N = 6, 7, 8) at 0.25, 0.3, 0.35, 0.4, 0.6, 0.65, 0.7 and 0.75 vdd, codes 0 and 16 at 0 V | T = base(v) + scale(v) x(b) by least squares at each voltage, monotone cubic between voltages |
| Reference state | codes 0 and 32 at mid-rail with ref high, checked at the N = 8 band | see below |
| Charge gain, offset, lock window, one-sided step | detector, pump and V-I (its input on vctrl) at mid-rail, ten windows with fb - ref of 0, ±16, ±22, ±28 and ±40 ps and one window with fb alone | vctrl over each whole reference cycle, fitted as -g (e + e_off) with one g per side; far read after each window |
| Pump current over vctrl | up alone and down alone into a forced vctrl from vdd down to vdd/20, V-I following it | scales each side's gain away from mid-rail; the pump's reach is where the current falls to 1 % of mid-rail |
| Cf, droop, preset | a disabled pump at mid-rail with a 2 fC probe, an idle pump at mid-rail, a preset from 0.3 vdd run for 120 ns | probe charge over the step; vctrl slope over 15 ns; the preset's last sample and an exponential fit for its time constant |

The table at mid-rail is fitted to code 0 and the single bits only. The target bands and code 63 at mid-rail are left out and checked against it (`band_check_error_pct`, `code63_check_error_pct`). At tt the target bands lie within 0.02 % and code 63 within 0.6 %, which is the bits not adding up exactly at the top of the code range.

## Figures at the three corners

From `signoff sim signoff/siatick.toml model --corner C` on this tree (the op-amp V-I, the fully starved stage, the detector whose hold follows sel through a delay, windows closed as the counter closes them), schematic, with the RTL's cold start around the fitted model for the lock time. Each ran on one core beside seven other simulations.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_us, worst ratio | 4.087 | 4.091 | 4.075 |
| bandwidth_low_mhz | 11.26 | 8.83 | 13.49 |
| bandwidth_high_mhz | 16.51 | 12.88 | 21.65 |
| Charge gain late and early (mV/ps) | 0.1051, 0.1050 | 0.0785, 0.0796 | 0.1506, 0.1489 |
| Static offset (ps) | 3.35 | 4.39 | 2.51 |
| Lock window, middle of the bracket (ps) | 25 | 25 | 19 |
| One-sided window step (mV) | -12.3 | -10.6 | -15.9 |
| Cf (fF), I_cp at mid-rail (uA) | 156, 15.8 | 179, 13.3 | 133, 19.5 |
| Ring speed-up with ref high (ps) | 4.6 | 6.7 | 3.3 |
| Code 0 and code 63 at mid-rail (GHz) | 5.76, 1.76 | 4.25, 1.15 | 7.88, 2.83 |
| Ring table fit, band check, code 63 check (%) | 0.043, 0.20, 0.36 | 0.005, 0.07, 0.28 | 0.014, 0.31, 0.52 |

The lock window is known only to the bracket of the sweep (22 to 28 ps at tt, 28 to 40 ps at ss, 16 to 22 ps at ff); the detector bench measures it finely. The one-sided step is the fb edge alone for the assumed 0.5 ns of sel, which the detector's pulse bound is meant to cut.

## The reference state

With the reference high the mux has a second pull-down path in parallel, so its output falls sooner and the free-running ring runs faster: 5.9 ps a period at the N = 8 band at tt (2.3 %), 8.2 ps at ss and 4.5 ps at ff. In the loop and in the band search the reference is high for half of every reference period, so the ring's mean period is the harmonic mean of the two. The bench measures the speed-up at codes 0 and 32, takes it as linear in the period, and checks it at the N = 8 band (0.02 ps off at tt, 0.04 ps at ff; at ss that band is code 0, one of the fitted points). A model fitted to ref-low runs alone would be about one and a half counts slow at N = 8.

## Preset voltage

The model's search starts from v_preset, which the leak deck reads as the last sample of a preset from 0.3 vdd. The deck used to stop 25.5 ns after the preset started, while the preset settles with about 10.5 ns at tt and 14.4 ns at ss, so at ss it read 0.3111 V where vctrl settles at 0.3331 V. The fit had also taken the unfinished trace's end as the final value, which made its time constant come out at 8.1 ns instead of 14.4 ns. The deck now runs 120 ns past the preset's start (about 8 time constants at ss), and `fit.preset_settling` refuses a trace that ends less than six fitted time constants after the start.

| Run (ss, schematic) | v_preset (V) | preset_tau (ns) |
|---|---|---|
| Old deck, trace cut at 30.5 ns | 0.31111 | 8.12 (refused now, 3.1 time constants) |
| Model bench, deck to 125.5 ns | 0.33304 | 14.39 |
| Same deck run by hand to 400.5 ns | 0.33307 | 14.41 |

The bench's figure is 0.03 mV below the long run's, which is what eight time constants leave of a 133 mV step. The long run is the bench's own ss deck from `signoff sim signoff/siatick.toml model --corner ss -j 1` with only its stop time moved, run once with ngspice by hand (75 s). The first row is the same long run cut at 30.5 ns and fitted the old way. At tt the bench now gives 0.3500 V and 10.55 ns.

The longer run costs about 17 s a corner: the leak deck at ss took 22.5 s to 125.5 ns against 5.8 s to 30.5 ns (one core, by hand). Bench times with it were 2.5 minutes at ss and 4.2 minutes at tt (wall, one ngspice at a time, beside other jobs on the machine). With v_preset from the long deck the model bench gives lock_us = 4.0827 at ss and 4.0907 at tt. No model bench was run at ff for this change.

## Figures that are assumed

- The counter's fallback retires sel 1.5 ns after it rises when no reference edge comes (the select bench measures 1.45 to 1.72 ns over the corners, see One missing reference edge). The model bench would need the counter and its ring to measure it itself. It sets the charge of the window with fb alone and the ring's stall in such a slot.
- The charge deck opens sel half a ring cycle (125 ps) before the earlier edge and closes it as long after the later one as the counter does at that corner (31 ps at tt, 42 at ss, 24 at ff, select bench).
- The charge deck runs at mid-rail only. Away from it each side's gain is scaled by the DC pump current there, and the static offset and both droops are held at their mid-rail values. A second transient at each compliance end would double the bench's time.
- The ring's loads on the counter, prescaler and detector inputs are kit inverters (INVx1) rather than those blocks, whose ports are changing.

## Step size

Runs of the ring and of the charge deck at half the step were compared at tt, on the line before the op-amp V-I (not repeated on this tree). The ring periods at T/100 (2.5 to 3.6 ps for these bands) were 0.054 % to 0.070 % longer than at half the step over every band and voltage, so the period scale shifts by less than a tenth of a count and dT/dv by less than 0.3 %. The charge gains at 3 ps and 1.5 ps agree within 0.5 % (late 0.2511 and 0.2510 mV/ps, early 0.2716 and 0.2703 mV/ps) and the offset within 0.02 ps (3.34 and 3.32 ps).
