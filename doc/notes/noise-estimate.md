# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random-jitter row is an estimate, and every figure below says so. We take the ring's impulse sensitivity function (ISF) from small charge kicks in a transient, the device noise from `.noise` at bias points over the cycle, and the loop from the sampled model, run as a seeded series of its per-cycle equations with each source's noise added. The model bench runs it at tt only, because the specification holds random jitter at the typical corner alone (`bench/noise.py`, `model/noise.py`, called from `bench/model.py`).

## The lock point

The ring runs free (sel low, ref low) at the model's lock point for N = 8, with its real loads: the output buffer into 20 fF, the counter, prescaler and detector inputs. At tt that is band 12 and vctrl = 0.3414 V, a free-running period of 252.2 ps (the reference-high half of the loop's cycle makes it 250 ps on average). A 3 ns run at the kick step gives the period, and the kick run starts from every node voltage of that run at its end, so the ring is already in its steady cycle.

## Impulse sensitivity from charge kicks

A kick is 50 aC in a 2 ps triangle of current into one node, about 1 % of a stage node's charge. Its ISF is h = dt/dq (Γ = 2π h q_max / T), the phase shift a kick leaves per coulomb. The shift is the mean change of every ring edge (five nodes, rise and fall) from half a period after the kick to the next kick, against one period fitted to the unkicked edges before the first kick, with a cubic in time taken out for the period's slow creep (`doc/notes/noise-kick-phases.md`).

| Nodes kicked | Kicks each | Used for |
|---|---|---|
| out (mux output), s1, s2, s3, fb | 20 | every device whose drain or source is there |
| stage 2's starved rails ph and nf | 20 | every stage's heads, feet and inverters; stages 1, 3 and 4 take stage 2's ISF moved to their own output edges (rising for ph, falling for nf) |
| the mux's inner nodes na, nb, pa1, pb1 | 10 | the mux devices in the paths that conduct while the ring runs free |
| the buffer's nodes a, b, c and clk_out | 45 | the buffer's devices, from the change of its delay on the next rising output edge |
| vbn and vbp, after the ring's kicks | 10 | the V-I's noise on the ring's periods |

A round kicks the seven main nodes and two of the inner ones, 7.85 periods in all, so each main node's kicks land on the 20 phases of an even grid and each inner node's on 10. A node's kicks alternate in sign from one grid phase to the next, which keeps the ring's phase close to the plan. The phase of a kick is read from the kicked ring's own fb edges. Of the mux's inner nodes that were not kicked, pa2 hangs on out through the PMOS that the low reference holds on, so it takes out's ISF, and pb2 sits at vdd behind the PMOS that selb holds off, so it takes none. The bias kicks follow the ring's, vbn and vbp in turn, 1.55 periods apart, so that each node's ten kicks fall on an even grid of phases. A kick on the bias dies away through the V-I's diodes with a time constant of about 40 ps, so its shift is read from 1.1 periods after it. It carries 60 aC, about 2 mV on vbn. At 20 aC the vbp shifts scattered by half their mean, and vbn's sensitivity agreed with the 60 aC one within 5 %. The kick run is 52 ns at a 1.25 ps step (200 steps a period).

## Device noise at the cycle's bias points

Every device of the four stages, the mux and the buffer is copied 20 times into one `.noise` deck, at the terminal voltages of the kick run's last unkicked cycle at 20 even phases. Each copy's drain current flows through a zero-volt source, and a chain of CCVSs sums them into one output, so ngspice's per-device contributions give every copy's short-circuit drain current noise. A fit of S(f) = S_w + K/f over 1 kHz to 1 GHz (one point a decade) gives the white level and the flicker coefficient of each device at each phase (worst misfit 0.0007 %). The deck runs with the sparse solver, because KLU breaks `.noise`.

For a device with drain node d and source node s, h_dev = h_d - h_s (rails count zero). Each ring period then gets

- white variance (1/2) ∫ h_dev² S_w dτ over the cycle, with S_w single-sided as `.noise` gives it (this is Γ_rms² S T / (2 q_max² ω0²) for a constant S);
- a flicker part a = ∫ h_dev √K dτ, so that the period's flicker density is a²/f.

Devices add in power. The buffer's devices give the rising output edge's own jitter, outside the loop.

## The V-I and the pump

The V-I's noise reaches the ring through vbn and vbp. A `.noise` deck holds a copy of the V-I at the lock point with vbn and vbp held at their mean levels over the cycle, and reads its noise as the currents into those two sources from 1 kHz to 100 GHz (five points a decade). The two currents come from different devices (vbn's from the mirror, the fixed part and the vbn diode, vbp's from the vbp diode and its mirror), so they add in power. Each current meets the bias kicks' sensitivity h as a ring device's noise does, except that its density is not white out to the cycle's harmonics. vbn's current falls 36 % from its low-frequency white level at 16 GHz, while vbp's stays flat. A period therefore gets (T/2) Σ |H_n|² S(n f0), with H_n the Fourier coefficients of h and S(n f0) read from the deck at each harmonic up to the fourth, and the low-frequency fit's white level for n = 0. The flicker part is the mean of h times √K, as for the ring's devices.

Earlier versions took the V-I's noise from 2 mV steps on vbn and vbp, a static sensitivity, and a `.noise` deck to 1 GHz of the period density dT/dvbn v(vbn) + dT/dvbp v(vbp). A static sensitivity answers only the slow part of the noise, and the deck stopped at 1 GHz, well below the 4 GHz and its harmonics that the per-period variance folds down. The steps stay as checks. The V-I's gain from vctrl to the period, through dT/dvbn and dT/dvbp, agrees with the model's dT/dv within 2 %. At low frequency the kicks' mean sensitivity times the two currents gives the steps' period density within 2.2 %. The white part is 747 fs a period from the kicks against 727 fs from the steps.

The pump runs with both sides on into vctrl held at the lock point, as in the detector's reset overlap (33.7 ps each reference cycle), and its charge each cycle goes onto Cf. Cf is an ideal capacitor, so the loop filter itself adds no noise.

## The reference stages

The reference reaches the mux through two ring stages with their banks (`sia_refline`), on the ring's vbp and vbn. Their noise moves the injected edge, and the injection does not clean it. A separate transient runs the two stages at the lock point with the kit-driven reference, their own dummy load, and the mux (injecting), counter and detector inputs on ref_shaped. The V-I drives vbn and vbp, and the ring's four heads and feet load them at the cycle's mean rail levels. The reference runs at 1 GHz to halve the run, with its first two cycles at 500 MHz as a check.

The stages are a driven delay line, so a kick moves only the next rising edge of ref_shaped. Every cycle takes one kick (50 aC on a stage node, 60 aC on the bias), and every eighth cycle goes unkicked. The shift is read against the unkicked delay interpolated between those cycles, because the delay creeps by up to 4 fs a cycle while the banks' floating switch nodes settle. The stage outputs and rails are kicked at 10 points 10 ps apart from the reference source's edge, which spans the kit driver, both stages and the output crossing (70.8 ps after the source edge). vbn and vbp are kicked at 14 points 15 ps apart from 120 ps ahead. Every cycle carries the time points of every kick, so the solver's steps near the edge do not depend on which node is kicked. Without them the kicks read about 0.1 ps apart wherever they overlapped the driver's edge.

The devices of both stages are copied into a `.noise` deck at the kick grid's times in one unkicked cycle, as the ring's are. The edge then gets (1/2) Σ h² S_w Δτ and a flicker part Σ h √K Δτ from each device. The V-I's currents reach the edge through the bias kicks' h as ∫ |H(f)|² S(f) df, with S from the same 100 GHz deck.

## The loop

Per reference cycle k with ring periods n = 1 to N, the output edges are fb's rising edges, since the buffer is driven by fb. Edge n carries ring periods 1 to n after the injected edge, and the N-th is the edge that the detector compares with the next reference edge:

    x[k, n] = q[k] + r[k] + Σ_{m≤n} p[k, m] + n (dT/dv) v[k]
    e[k]    = x[k, N] - q[k+1]
    v[k+1]  = v[k] - g e[k] + c[k],      G = N (dT/dv) g

where p is each ring period's noise, r the mux's own error on the injected edge, q the reference stages' error on reference edge k and c the pump's step on vctrl. The injection restarts the sum every reference cycle, and the loop takes out the slow part of p. q stands on every output edge of its cycle, while the detector sees only its change from one cycle to the next, so the loop hardly answers it. Earlier versions took the output edges as the mux's (0 to N-1 periods after the injection), which put every period source about 19 % low in the band.

Each source runs alone for 2^17 reference cycles (2^20 output edges) with its own fixed seed, white parts as Gaussian samples and flicker parts shaped in frequency. Welch's method gives the density of the output edge times, L(f) = (2π f0)² S_x / 2, and the jitter is its integral from 1 to 250 MHz. The sources add in power. G is the model's at the lock point (0.163 at tt).

The mux's error r is its noise over one edge, half of its per-cycle white variance. The mux's noise in the free-running cycles counts as ring noise.

## Results

Model bench at tt, `signoff sim signoff/siatick.toml model --corner tt -j 1` on commit 2cb8ffc, schematic blocks, model loop: rj_ps = 1.430 ps against the specification's 3.5 ps (stretch 3.0 ps). The same command on the tree before these changes gave 1.158 ps, and `bench/noise.py` run by hand in the folder of that earlier run gave 1.43012 ps again. By source, each alone through the loop, 1 to 250 MHz:

| Source | Enters as | White part | Flicker corner (MHz) | Jitter, 1 to 250 MHz (ps rms) | Share of the variance |
|---|---|---|---|---|---|
| V-I onto vbn and vbp, ring | period | 747 fs a ring period | 0.44 | 1.261 | 77.8 % |
| stage heads and feet | period | 277 fs a ring period | 0.03 | 0.466 | 10.6 % |
| stage inverters | period | 170 fs a ring period | 0.09 | 0.287 | 4.0 % |
| mux in the free-running cycles | period | 155 fs a ring period | 0.24 | 0.260 | 3.3 % |
| V-I onto vbn and vbp, reference stages | reference edge | 220 fs | | 0.211 | 2.2 % |
| reference stages' own devices | reference edge | 160 fs | | 0.153 | 1.1 % |
| pump onto vctrl, both sides on for 33.7 ps a cycle | vctrl step | 0.19 uA rms in 1 GHz | | 0.099 | 0.5 % |
| mux, injected edge | injected edge | 109 fs | | 0.098 | 0.5 % |
| output buffer | output edge | 63 fs | 0.45 | 0.022 | 0.02 % |
| all | | | | 1.430 | |

Most of the rise from 1.158 ps is fb's edge pattern. fb's edges carry one period more than the mux's, which raises every period source by about 19 % in the band (the V-I's from 1.06 to 1.26 ps). The reference stages add 0.26 ps in power, and the V-I's white part from the kicks is 3 % above the steps' figure. The V-I still dominates. The stages have no bypass, so every part of the V-I's output current noise moves every stage at once, -1.27 ps of period per mV on vbn and 0.88 ps per mV on vbp. The largest single devices of the reference stages are the first stage's foot and the second stage's head (107 and 79 fs), the two that carry the injected edge's transitions.

The detector's error each reference cycle, with every source on, is 2.49 ps rms (noise_detector_error_ps), because it holds the whole sum over eight periods and no 1 MHz floor. That is the figure to set beside the lock window.

![Phase noise by source](../img/phase_noise.png)

The plot (`make phase-noise`, or `python3 bench/plot_phase_noise.py RUN/noise/phase_noise.csv doc/img/phase_noise.png` on a model bench run) is the same model estimate, drawn from the run above.

## Checks

- The method against a case with a known answer: `tests/test_noise.py` puts a seeded white current (XSPICE filesource through a VCCS) on one node of a five-stage ring of ngspice's level-1 devices, takes that node's ISF from 20 kicks with the bench's own functions, and compares the predicted period jitter, 1.5 ps, with the spread of 600 simulated periods (1.44 ps; the test holds 12 %). The numeric parts (the hand formula, a sampled white current, the injection's reset, the loop's correction of a static period error and of a vctrl step, the integration) are tested without a simulator.
- Kick size and step on the earlier plan (mux edges, no reference stages, V-I from the steps): `python3 bench/noise.py PARAMS 12 33.17e-12 --double-charge` and `--half-step`, run by hand with the model bench run's environment, gave 1.193 ps both, against 1.193 ps. They were not rerun on the present plan. Kick by kick, against the bench's run, every node's rms lies within 7 % at twice the charge and within 3 % at half the step (each kick within 1.4 to 6 % of its node's rms at half the step).
- Phase grid: with every kick half a grid step later (on the earlier plan of `doc/notes/noise-kick-phases.md`) rj_ps moved by 0.1 % and each group of sources by at most 10 %.
- The two bias steps against the model: the V-I's gain from vctrl to the period, through the measured dT/dvbn and dT/dvbp, is 2.0 % above the model's dT/dv at the lock point.
- The bias kicks against the steps: at low frequency the kicks' mean sensitivity times the V-I's two currents gives the steps' period density within 2.2 % (noise_vi_kick_check_pct).
- The reference stages' run: the unkicked delay bends by at most 3.1 fs between unkicked cycles (the bench fails above 10 fs), against shifts of up to 520 fs for a stage node. The 500 MHz cycle's delay is 18 fs longer than the 1 GHz one, so the faster reference does not change the stages' state at the edge.
- `tests/test_noise.py` holds fb's edge pattern (a late third period moves the third to eighth edges and no other), the reference edge's path to the output and, with the opposite sign, to the detector, the harmonic folding against a cosine and a flat sensitivity, and the edge variance against a white and a falling density. The model's mutation tests plant the mux's pattern and the detector's reference sign, and both fail a test.
- Stage 2's rails moved to stages 3 and 4 agree with those stages' own rails within 4 and 11 mV over the cycle, and stage 1's differ by up to 50 mV (below).
- Under the planted filter-capacitor fault (Cf typed as 15.5 fF) the model bench at tt still runs the noise part and prints rj_ps = 2.18 ps, with G = 1.53 and the detector's error at 5.57 ps rms, while bandwidth_high is missed at 250 MHz as the fault intends (commit 8d8df7b, the patch applied to a copy). On e4763cc the same run stopped: the kick run's end time, printed in six digits, read 1 ppm short of its stop time, so the bench refused it and every model row went unmeasured. The kick run now ends on a whole ps.

## What is not modelled

- The reference's own jitter (the specification's figure is the MDLL's), the detector's timing noise, and the counter: sel and selb are static during a ring edge and rise and fall half a ring cycle away from the injected edge, so their noise does not bear on it.
- Device noise of the kit cells that drive static inputs and load the ring, and of the V-I's enable path.
- Gate current noise: each copy's gate is held by an ideal source, so only drain current noise is counted.
- The pump's noise outside the reset overlap (both sides steered to the dump node) and the leakage of the idle pump and the preset switch.
- Stage 1's own rail ISF: its rails differ from stage 2's by up to 55 mV over the cycle, because the mux drives stage 1 with a slower edge, and it takes stage 2's ISF all the same.
- The ISF's shape between grid phases: the peaks of a stage output's ISF are 20 to 30 ps wide against 12.6 ps between kicks.
- The correlation between the V-I's two shares. The same currents move the ring's periods and the reference stages' edge, and the estimate adds the two in power. Fully correlated they would give 1.61 ps in all, and fully opposed 1.23 ps.
- In the reference stages' run, the ring's heads and feet load vbn and vbp as static devices, so the ring's switching does not reach the bias there. The dummy load's devices inside `sia_refline` and the kit cells around the reference are not counted as sources.
- The reference stages' noise outside the kick grid: a bias kick 120 ps ahead of the edge still moves it by 2.5 % of the largest shift.

## Cost

The model bench at tt on 2cb8ffc took 4 min 44 s of wall time and 4 min 42 s of CPU, with the machine's load near 2 to 3, against 3 min 35 s for the same bench before these changes in the same session. In that run the noise part took about 130 s: the period run 5 s, the kick run (now 52 ns) 67 s, the reference stages' run (137 cycles) 53 s, and the `.noise` decks and the series the rest. The reference stages' run spends about half its time on the kick grid's time points. A trial run without them took 37 s, but its kicks read about 0.1 ps wrong near the driver's edge. The planted filter-capacitor fault reruns the model bench at every corner, and its tt run carries the noise part too, so CI gains twice the noise part.
