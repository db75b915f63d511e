# Model against transistors on a reference phase step

The step bench (`signoff sim signoff/siatick.toml step --corner C -j 1`) fits the loop model at corner C, then runs the transistor loop at N = 8 from its own lock point and steps the reference 10 degrees late. Both sides give vctrl less its locked level after each of the 30 windows that follow, and error_pct compares the two. The row model_agreement allows 20 %.

## What was seen

On the tree before this change the step bench gave 68.99 % at tt, 38.18 % at ss and 8.24 % at ff (CI run). We reran it at tt on this machine and got the same 68.987 % (schematic):

| | Peak (mV) | 30-cycle sum (mV) | Decay G |
|---|---|---|---|
| model | -6.33 | -39.19 | 0.161 |
| transistors | -5.90 | -23.19 | 0.218 |

The transistor loop answers as it should. The first window after the step reads about -55 ps, and the errors after it decay with the same sign (+8.9, +8.3, +6.6 ps). An earlier reading of these runs blamed an over-correction by the detector, which was wrong.

## Causes

There are two causes, one on each side of the comparison.

- The transistor baseline drifts. The banks' off switch nodes started at 0 V under `uic` and sank for tens of ns, so vctrl still rose by 0.02 to 0.07 mV a cycle before the step. The bench fits its baseline to the cycles before the step, which levelled off too early, and the excursion turned positive from cycle 14. `doc/notes/loop-bank-switch-nodes.md` has the cause and the fix.
- The model's gain is low. It took dT/dv from free-running rings at fixed vctrl, in a table whose points lay 70 mV apart where the loops lock, and its charge deck had no window closer than 16 ps to the offset. The loop's ring is injected every reference cycle and answers vctrl more strongly, and near the offset the pump gives more charge per ps than the straight line through ±16 to ±40 ps.

## What was changed

- Every loop deck starts the off switch nodes at their holding level (`bench/loop.py`).
- The model bench runs an injected ring for each ratio's band: the line, the reference stages, the counter, the V-I and the output buffer as in the core, with the pump left out and vctrl held by the bench 10 mV either side of the band's lock point. The window error at each voltage gives dT/dv there. The free-running table still places the lock points. Its dependence on vctrl is stretched about the mean lock point by the mean ratio of the injected slope to the free-running slope, and within the lock points' span each band runs straight with its own injected slope. The step bench runs the injected ring at N = 8 only.
- The charge deck has seven more windows, at -12, -8, -6, -4, -2, 4 and 8 ps. The pump gains and the offset are now fitted to the windows within 9 ps of the offset found from all windows. The fit over all windows is still printed (charge_wide_late_mv_per_ps, charge_wide_early_mv_per_ps).
- The step bench starts its probes where the injected ring's error meets the model's offset, instead of from short runs of the line alone.

Injected against free-running slope at the lock points (model bench, schematic):

| Corner | N = 6 | N = 7 | N = 8 | Mean ratio |
|---|---|---|---|---|
| tt | 0.299 / 0.266 | 0.240 / 0.228 | 0.210 / 0.182 | 1.110 |
| ss | 0.323 / 0.292 | 0.235 / 0.222 | 0.220 / 0.192 | 1.102 |
| ff | 0.259 / 0.222 | 0.214 / 0.184 | 0.188 / 0.167 | 1.151 |

The slopes are ps of ring period per mV. Pump gain near the offset against the fit over all windows, in mV/ps: late 0.118 against 0.113 and early 0.117 against 0.115 at tt, late 0.085 against 0.085 and early 0.077 against 0.078 at ss, late 0.181 against 0.163 and early 0.153 against 0.159 at ff. The random-jitter estimate's own check of the ring slope (noise_slope_check_pct, model bench at tt) now reads -11.3 %, because its deck runs the ring free.

A first version stepped vctrl across the span of all three lock points in one run. At ss that put the N = 7 band 40 mV from its lock point, where its ring ran 72 ps a cycle late and past the injection's capture, so that run's slope was meaningless. Each band now stays within 10 mV of its own lock point. Two windows are left for the V-I to settle after each step of vctrl. That is a precaution, and it was not measured on its own.

## Figures after the change

Step bench after the change (`signoff sim signoff/siatick.toml step --corner C -j 1`, schematic, Cf = 155 fF):

| Corner | Peak, model / transistors (mV) | 30-cycle sum, model / transistors (mV) | Decay G, model / transistors | error_pct |
|---|---|---|---|---|
| tt | -6.45 / -5.87 | -32.71 / -24.44 | 0.198 / 0.226 | 33.8 |
| ss | -4.19 / -4.23 | -29.96 / -30.39 | 0.138 / 0.128 | 1.43 |
| ff | -8.32 / -8.42 | -33.18 / -44.35 | 0.252 / 0.163 | 25.2 |

Before the step vctrl now moves by 0.0075 mV a cycle at tt, against 0.02 to 0.07 before. At ss the row is now met. At tt it still misses, for two reasons:

- The baseline. The bench treats any change under 0.2 % of the peak a cycle (0.012 mV at tt) as noise. The remaining drift of 0.0075 mV a cycle falls under that, so the baseline came out flat at the mean of the cycles before the step (352.064 mV), below the last of them (352.096 mV). We reread the run's waveform in a scratch script. Against a baseline that follows 0.0075 mV a cycle from the last sample, the transistor sum is -28.89 mV and the peak -5.91 mV, which would give 13.2 %. Against a flat baseline at the last sample the sum is -25.41 mV (28.7 %). The floor sits in the step run's baseline code, which this change did not touch.
- The pump's charge is not linear in the error. The step's first window (-60 ps) gives the transistors 0.106 mV/ps. The decay after it, a few ps off the offset, needs about 0.134 mV/ps (G = 0.226 with 1.68 ps/mV of ring). The model has one gain a side, fitted within 9 ps of the offset (0.118 mV/ps at tt), so it overestimates the peak by 10 % and underestimates G by 12 %.

At ff the probes stopped 0.8 ps from the lock point (-3.17 against -3.96 ps), inside the 1.5 ps they then allowed. vctrl was still settling by 0.13 to 0.02 mV a cycle before the step, and the exponential fitted to those cycles ran on to 353.25 mV, while the loop came back to 352.98 mV after the step. That inflated the transistor sum and took the decay G read from it to 0.163, although the errors after the step decay with G of about 0.2 to 0.25. We reran ff with the probes seeking the lock point within 0.5 ps. Four probes ended 0.27 ps from it, and vctrl before the step stayed within 0.15 mV, yet error_pct read 27.96 % (transistor sum -46.06 mV, peak -8.47 mV) and the bench took 14.0 minutes. The loop comes back after the step to 352.98 mV, 0.27 mV below where it stood before (353.25 mV). Against the level it returns to, the transistor sum would be -36.52 mV, 9 % from the model, but that level is reached gradually, so the figure is too low (see the twin runs below). At tt it returns 0.15 mV above. The tolerance went back to 1.5 ps.

The step bench's cost grew. At tt it took 11.1 minutes against 9.5 before, and at ss 10.7 minutes, on this machine with other simulations beside it. The injected ring adds about 40 s and the switch-node runs about 30 s. The probes' start from the injected ring did not save a probe. The injected deck has no detector or pump loading ref_shaped and fb, and it read 10 ps (tt) and 21 ps (ss) away from the whole core, so three probes were needed at tt and ss, as before. Before this change tt took one probe, because the line alone happened to land within tolerance.

## Drift across the step

The level does not move because of the step. We reran the ff step run from the 0.5 ps probes without the phase step, from the same deck and lock point (scratch copy of the bench's step deck with the reference unshifted, ngspice in batch mode, schematic, 6.3 minutes, 376 s CPU). vctrl samples half a reference period after each window, in mV:

| Cycle from the step | -11 | -4 | -1 | 9 | 19 | 29 |
|---|---|---|---|---|---|---|
| Without the step | 353.108 | 353.263 | 353.251 | 353.152 | 353.064 | 352.998 |
| With the step | 353.108 | 353.263 | 353.251 | 352.050 | 352.912 | 352.984 |

Before the step the two runs agree to 1 uV. Without the step vctrl falls by 0.254 mV over the 30 cycles, against 0.267 mV with it, so the loop itself still drifts slowly (0.008 to 0.011 mV a cycle) after a peak four cycles before the step. We ran a second twin from the ff start that the 1.5 ps probes reach (0.3318 V, 8.0 minutes, 479 s CPU). There vctrl rises to 353.179 mV three cycles after the step time and then falls by 0.16 mV over the next 27 cycles. Against the twins, the transistor excursion at ff is:

| Start | Peak (mV) | 30-cycle sum (mV) | error_pct against the model (-8.32, -33.18) |
|---|---|---|---|
| 0.3336 V (0.5 ps probes) | -8.430 | -40.25 | 17.6 |
| 0.3318 V (1.5 ps probes) | -8.418 | -40.16 | 17.4 |

So at ff the model meets the row by this measure, and the level step of the earlier reading was drift, which the cycles before the step do not show.

## The step baseline

The step run now goes on 8 cycles past the 30 that are compared (STEP_TAIL), and `measure.drift_baseline` fits the locked level. It takes the pre-step settling fit as before if that meets the run's last 5 cycles within 2 % of the peak. Otherwise, if the last 3 cycles before the step drift the same way as a straight line through them and the last 5 cycles, at between a third and three times that line's rate, the line is the baseline. If the cycles before the step show no drift that could reach the tail, the level of the tail is the step's own and stays in the excursion. A tail against the drift is refused, so the bench fails instead of printing a figure. The excursion left in the tail must stay under 2 % of the peak. Tests with known answers are in `tests/test_drift_baseline.py`.

Extending the run past 100 ns showed a bench fault. The reference source wrote its edge times with six digits, so from 100 ns on the 55.56 ps shift became 56 ps, and vctrl jumped by 0.08 mV at 101 ns. Edge times are now written to 0.01 fs. Runs ending before 100 ns were not affected.

Rereads of the step runs of the section above (30 cycles after the step only, with the last 5 of them as the tail, scratch script):

| Run | Peak (mV) | 30-cycle sum (mV) | error_pct |
|---|---|---|---|
| tt | -5.906 | -27.81 | 17.6 |
| ss | refused | | |
| ff, 1.5 ps probes | refused | | |
| ff, 0.5 ps probes | -8.424 | -40.08 | 17.2 (twin: 17.6) |

At ss vctrl still settles up before the step and the excursion has not died out by cycles 25 to 29 (G = 0.13), so that run has no usable tail. Whether the bench's own tail at cycles 33 to 37 is enough at ss was not checked. At ff from 0.3318 V the line rule refuses the run, because vctrl still rises before the step and falls after it.

Step bench on this branch (`signoff sim signoff/siatick.toml step --corner C -j 1`, schematic):

| Corner | Result | Wall time | CPU |
|---|---|---|---|
| tt, six-digit edges | error_pct 20.22 (peak -5.905, sum -27.21 mV, decay G 0.213) | 11.97 min | 717 s |
| tt | error_pct 18.77 (peak -5.90, sum -27.54 mV, decay G 0.212, tail 0.075 % of the peak) | 12.47 min | 749 s |
| ff, six-digit edges | refused: tail against the drift before the step | 12.25 min | 733 s |

The first tt run carried the 100 ns fault in its last two tail cycles. The model gave a peak of -6.45 mV and a sum of -32.71 mV in both, so at tt the row is now met, with the sum setting the figure. ff was not rerun after the fix. Its start still settles up before the step, so we expect the line rule to refuse it again. ss was not run.

A baseline that handles both ff starts is the pre-step settling fit plus a ramp from the step, fitted to the tail's difference from it. On the two ff runs it followed the twins within 0.021 and 0.037 mV, and moved the sum by 0.36 and 0.50 mV against theirs (scratch script). It is not in the bench yet. With it the ff figures would sit near the twins' 17.4 to 17.6 %.

## Loop gain

The corrected model reads G higher over the whole compliance window. Model bench, schematic, Cf = 155 fF as before:

| Corner | G least | G greatest | bandwidth_low | bandwidth_high |
|---|---|---|---|---|
| ss | 0.1071 | 0.1630 | 9.02 MHz | 14.19 MHz |
| ff | 0.2047 | 0.3153 | 18.30 MHz | 30.51 MHz |

At tt the model bench gave G from 0.159 to 0.228 (13.79 to 20.73 MHz), with random jitter 1.16 ps. Before the change the CI run gave 8.31 MHz at ss and 23.42 MHz at ff. At ff the greatest G sits at the top of the compliance window (0.5145 V, N = 6, the late side). There it carries the stretch (1.15) and the near-offset late gain (1.11 times the fit over all windows). The loop bench's loop_gain at ss was 0.1074 in the CI run, and 0.1053 with the switch nodes started at their level (`signoff sim signoff/siatick.toml loop --corner ss --at ratio=8 -j 1`, schematic).

Cf or the V-I's pump share scales every G by the same factor s. bandwidth_high at ff needs s at most 0.2697 / 0.3153 = 0.855. loop_gain at ss needs s of at least 0.0956 / 0.1053 = 0.908. No s meets both, so the gain was not re-centred and Cf stays at 155 fF. The greatest G at ff over the least at ss is 2.94, where the 8 to 25 MHz window allows 2.82. This confirms the spread that `doc/notes/crossing-loop-gain.md` found at the crossings, now at the corners themselves. The remedy lies there too: a pump current that tracks Cf, and a V-I slope free of res_scale. Whether the stretch holds at the ends of the compliance window was not checked, because the injected ring was run only around the lock points. An injected ring at the window's ends would settle that.

## What the rows read

The injected ring's slope and the pump's gain near the offset bring the model close to the transistors at N = 8, but they put the model's bandwidth at ff over 25 MHz, and no re-centring of the gain that we tried keeps both that row and loop_gain at ss (doc/notes/loop-gain-share.md). The rows therefore still read the model fitted to free-running rings and over every charge window, and the injected fit runs with `MODEL_FIT=injected`, which `make model-injected` sets for the model and step benches at tt, ss and ff. The loop decks' switch-node start, the step run's tail and its drift baseline, and the step's start from the injected ring hold for both fits. So model_agreement is read against the free-running model and stays in signoff/pending, with the injected fit's figures beside it, until the loop gain's spread is mended.

## A settling that turns over

At ff the start the bench reaches still settles upward before the step, and the twin run without the step turns over and falls by about 0.16 mV over the 38 cycles after it, so neither the settling fit nor the straight line through the last cycles follows it, and the bench refused the run. Where the samples before the step still settle (their last steps shrink), the baseline is now that settling fit plus a straight line from the step through the tail's departure from it, refused if steeper than three times the last step before (`measure.drift_baseline`). Read again on the ff step run of this work (the bench's own start, 1.5 ps probes, its waveform, no new simulation), it gives a 30-cycle sum of -40.21 mV and a peak of -8.414 mV, against -40.16 and -8.418 mV from its twin run without the step.

Both fits on the merged tree (schematic; `signoff sim signoff/siatick.toml step --corner tt,ss,ff -j 3` for the free-running fit and `make model-injected JOBS=5` for the injected one, run side by side):

| Corner | Transistor decay G | Free fit: model G, error_pct | Injected fit: model G, error_pct |
|---|---|---|---|
| tt | 0.189 | 0.160, 28.56 % | 0.183, 17.00 % |
| ss | 0.147 | 0.125, 15.01 % | 0.139, 4.88 % |
| ff | 0.289 | 0.202, 37.77 % | 0.242, 6.23 % |

The injected fit meets model_agreement at every corner, and its model bench reads bandwidth_low 8.80 MHz at ss and bandwidth_high 29.34 MHz at ff. The transistors' own decay at ff (G = 0.289 at N = 8) points the same way, so the loop's bandwidth at ff lies above 25 MHz on the schematic, and the free-running fit's 22.07 MHz reads low.
