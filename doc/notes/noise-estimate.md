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

A round kicks the seven main nodes and two of the inner ones, 7.85 periods in all, so each main node's kicks land on the 20 phases of an even grid and each inner node's on 10. A node's kicks alternate in sign from one grid phase to the next, which keeps the ring's phase close to the plan. The phase of a kick is read from the kicked ring's own fb edges. Of the mux's inner nodes that were not kicked, pa2 hangs on out through the PMOS that the low reference holds on, so it takes out's ISF, and pb2 sits at vdd behind the PMOS that selb holds off, so it takes none. The kick run is 44 ns at a 1.25 ps step (200 steps a period).

## Device noise at the cycle's bias points

Every device of the four stages, the mux and the buffer is copied 20 times into one `.noise` deck, at the terminal voltages of the kick run's last unkicked cycle at 20 even phases. Each copy's drain current flows through a zero-volt source, and a chain of CCVSs sums them into one output, so ngspice's per-device contributions give every copy's short-circuit drain current noise. A fit of S(f) = S_w + K/f over 1 kHz to 1 GHz (one point a decade) gives the white level and the flicker coefficient of each device at each phase (worst misfit 0.0007 %). The deck runs with the sparse solver, because KLU breaks `.noise`.

For a device with drain node d and source node s, h_dev = h_d - h_s (rails count zero). Each ring period then gets

- white variance (1/2) ∫ h_dev² S_w dτ over the cycle, with S_w single-sided as `.noise` gives it (this is Γ_rms² S T / (2 q_max² ω0²) for a constant S);
- a flicker part a = ∫ h_dev √K dτ, so that the period's flicker density is a²/f.

Devices add in power. The buffer's devices give the rising output edge's own jitter, outside the loop.

## The vctrl path

The V-I's noise reaches the ring through vbn and vbp. Steps of 2 mV on each, in series sources between the V-I and the stages at the end of the kick run, give dT/dvbn and dT/dvbp. A second `.noise` deck holds the V-I at the lock point with the four stages' heads and feet on its outputs, and its output is dT/dvbn v(vbn) + dT/dvbp v(vbp), the period's noise density. Its gain from vctrl agrees with the model's dT/dv within 1 %, which checks the two steps. The same deck runs the pump with both sides on into vctrl held at the lock point, as in the detector's reset overlap (33.2 ps each reference cycle), and its charge each cycle goes onto Cf. Cf is an ideal capacitor, so the loop filter itself adds no noise.

## The loop

Per reference cycle k with ring periods n = 1 to N:

    e[k]   = r[k] + Σ_n p[k, n] + N (dT/dv) v[k]
    v[k+1] = v[k] - g e[k] + c[k],      G = N (dT/dv) g

where p is each ring period's noise, r the injected edge's own error and c the pump's step on vctrl. Output edge n of cycle k sits at r[k] + Σ_{m≤n} p[k, m] + n (dT/dv) v[k], so the injection restarts the sum every reference cycle, and the loop takes out the slow part of p. Each source runs alone for 2^17 reference cycles (2^20 output edges) with its own fixed seed, white parts as Gaussian samples and flicker parts shaped in frequency. Welch's method gives the density of the output edge times, L(f) = (2π f0)² S_x / 2, and the jitter is its integral from 1 to 250 MHz. The sources add in power. G is the model's at the lock point (0.158 at tt).

The injected edge's own error r is the mux's noise over one edge, half of its per-cycle white variance. The mux's noise in the free-running cycles counts as ring noise.

## Results

Model bench at tt, `signoff sim signoff/siatick.toml model --corner tt --out build/signoff/noise-tt-final2` on commit e4763cc, schematic blocks, model loop: rj_ps = 1.19 ps (the same 1.19314 ps again on 8d8df7b, which only rounds the kick run's end to a whole ps) against the specification's 3.5 ps (stretch 3.0 ps). By source, each alone through the loop, 1 to 250 MHz:

| Source | Enters as | White part | Flicker corner (MHz) | Jitter, 1 to 250 MHz (ps rms) | Budget group (ps rms) |
|---|---|---|---|---|---|
| V-I onto vbn and vbp | period | 745 fs a ring period | 0.47 | 1.060 | V-I and pump via vctrl: 1.2 |
| pump onto vctrl, both sides on for 33.2 ps a cycle | vctrl step | 0.16 mV a reference cycle | 0.04 (of its current) | 0.195 | |
| stage heads and feet | period | 277 fs a ring period | 0.03 | 0.392 | ring: 2.0 |
| stage inverters | period | 161 fs a ring period | 0.10 | 0.229 | |
| mux in the free-running cycles | period | 151 fs a ring period | 0.24 | 0.214 | mux, counter and buffer: 1.0 |
| mux, injected edge | injected edge | 107 fs | | 0.095 | |
| output buffer | output edge | 102 fs | 0.26 | 0.036 | |
| all | | | | 1.193 | 2.5 |

Grouped as the architecture's budget does, the ring gives 0.45 ps (2.0 budgeted), the V-I and the pump 1.08 ps (1.2) and the mux and the buffer 0.24 ps (1.0). The V-I's noise dominates: the stages have no bypass, so every part of the V-I's output current noise moves every stage at once, 1.30 ps of period per mV on vbn and 0.90 ps per mV on vbp, and it is white up to the 1 GHz the deck reaches. The white and flicker fit misses the V-I's period density by at most 2.2 % and the pump's current density by 8.5 % (it rises 6 % from 100 MHz to 1 GHz). The flicker corners of the ring's own devices sit well below the loop's 11 to 17 MHz bandwidth, which takes out what flicker there is. The largest single devices are the feet and heads of the four stages, 89 to 106 fs each a period.

The detector sees more than the output does: the error it compares each reference cycle, with every source on, is 2.49 ps rms (noise_detector_error_ps), because it holds the whole sum over eight periods and no 1 MHz floor. That is the figure to set beside the lock window.

![Phase noise by source](../img/phase_noise.png)

The plot (`make phase-noise`, or `python3 bench/plot_phase_noise.py RUN/noise/phase_noise.csv doc/img/phase_noise.png` on a model bench run) is the same model estimate, from the run above.

## Checks

- The method against a case with a known answer: `tests/test_noise.py` puts a seeded white current (XSPICE filesource through a VCCS) on one node of a five-stage ring of ngspice's level-1 devices, takes that node's ISF from 20 kicks with the bench's own functions, and compares the predicted period jitter, 1.5 ps, with the spread of 600 simulated periods (1.44 ps; the test holds 12 %). The numeric parts (the hand formula, a sampled white current, the injection's reset, the loop's correction of a static period error and of a vctrl step, the integration) are tested without a simulator.
- Kick size and step on the bench's own plan: `python3 bench/noise.py PARAMS 12 33.17e-12 --double-charge` and `--half-step`, run by hand with the model bench run's environment, gave 1.193 ps both, against 1.193 ps. Kick by kick, against the bench's run, every node's rms lies within 7 % at twice the charge and within 3 % at half the step (each kick within 1.4 to 6 % of its node's rms at half the step).
- Phase grid: with every kick half a grid step later (on the earlier plan of `doc/notes/noise-kick-phases.md`) rj_ps moved by 0.1 % and each group of sources by at most 10 %.
- The two bias steps against the model: the V-I's gain from vctrl to the period, through the measured dT/dvbn and dT/dvbp, is 0.9 % below the model's dT/dv at the lock point.
- Stage 2's rails moved to stages 3 and 4 agree with those stages' own rails within 6 mV over the cycle; stage 1's differ by up to 55 mV (below).
- Under the planted filter-capacitor fault (Cf typed as 15.5 fF) the model bench at tt still runs the noise part and prints rj_ps = 2.18 ps, with G = 1.53 and the detector's error at 5.57 ps rms, while bandwidth_high is missed at 250 MHz as the fault intends (commit 8d8df7b, the patch applied to a copy). On e4763cc the same run stopped: the kick run's end time, printed in six digits, read 1 ppm short of its stop time, so the bench refused it and every model row went unmeasured. The kick run now ends on a whole ps.

## What is not modelled

- The reference's own jitter (the specification's figure is the MDLL's), the detector's timing noise, and the counter: sel and selb are static during a ring edge and rise and fall half a ring cycle away from the injected edge, so their noise does not bear on it.
- Device noise of the kit cells that drive static inputs and load the ring, and of the V-I's enable path.
- Gate current noise: each copy's gate is held by an ideal source, so only drain current noise is counted.
- The pump's noise outside the reset overlap (both sides steered to the dump node) and the leakage of the idle pump and the preset switch.
- Stage 1's own rail ISF: its rails differ from stage 2's by up to 55 mV over the cycle, because the mux drives stage 1 with a slower edge, and it takes stage 2's ISF all the same.
- The ISF's shape between grid phases: the peaks of a stage output's ISF are 20 to 30 ps wide against 12.6 ps between kicks.

## Cost

The noise part of the model bench at tt, with the machine shared (load 5 to 8 on 8 cores):

| Commit | Kick run | Noise part | Whole model bench |
|---|---|---|---|
| 514294a (49 ns of kicks) | 164 s | 182 s | 6.8 min |
| e4763cc (44 ns) | 184 s | 206 s | 7.5 min |
| 8d8df7b (44 ns), beside the fault's run | 217 s | 241 s | 8.8 min |

The rest of the noise part is the period run (about 14 s), the two `.noise` decks and the series (about 8 s). The bench without the noise part took 3.75 minutes at tt in this session. The planted filter-capacitor fault reruns the model bench at every corner, and its tt run carries the noise part too (241 s on 8d8df7b), so CI gains twice the noise part.
