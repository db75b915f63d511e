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
| Cf, droop, preset | a disabled pump at mid-rail with a 2 fC probe, an idle pump at mid-rail, a preset from 0.3 vdd | probe charge over the step; vctrl slope over 15 ns; exponential fit |

The table at mid-rail is fitted to code 0 and the single bits only. The target bands and code 63 at mid-rail are left out and checked against it (`band_check_error_pct`, `code63_check_error_pct`). At tt the target bands lie within 0.02 % and code 63 within 0.6 %, which is the bits not adding up exactly at the top of the code range.

## The reference state

With the reference high the mux has a second pull-down path in parallel, so its output falls sooner and the free-running ring runs faster: 5.9 ps a period at the N = 8 band at tt (2.3 %), 8.3 ps at ss. In the loop and in the band search the reference is high for half of every reference period, so the ring's mean period is the harmonic mean of the two. The bench measures the speed-up at codes 0 and 32, takes it as linear in the period, and checks it at the N = 8 band (0.07 ps off at tt, 0.01 ps at ss). A model fitted to ref-low runs alone would be two counts slow at N = 8.

## Figures that are assumed

- The counter's fallback retires sel 0.5 ns after it rises when no reference edge comes (the architecture's figure). The select bench measures it; the model bench would need the counter and its ring to do so. It sets the charge of the window with fb alone and the ring's stall in such a slot.
- The charge deck opens sel half a ring cycle (125 ps) before the earlier edge and closes it 70 ps after the later one, as the counter is meant to.
- The charge deck runs at mid-rail only. Away from it each side's gain is scaled by the DC pump current there, and the static offset and both droops are held at their mid-rail values. A second transient at each compliance end would double the bench's time.
- The ring's loads on the counter, prescaler and detector inputs are kit inverters (INVx1) rather than those blocks, whose ports are changing.

## Step size

Runs of the ring and of the charge deck at half the step were compared at tt. The ring periods at T/100 (2.5 to 3.6 ps for these bands) were 0.054 % to 0.070 % longer than at half the step over every band and voltage, so the period scale shifts by less than a tenth of a count and dT/dv by less than 0.3 %. The charge gains at 3 ps and 1.5 ps agree within 0.5 % (late 0.2511 and 0.2510 mV/ps, early 0.2716 and 0.2703 mV/ps) and the offset within 0.02 ps (3.34 and 3.32 ps).
