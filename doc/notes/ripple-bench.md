# Supply-ripple bench

The ripple bench (`bench/ripple.py`) runs the ring as it runs in the loop, injected once every N cycles with vctrl held, and puts a 5 mVpp 100 MHz sine on the blocks' supply. It prints `jitter_pp_ps`, the peak-to-peak of the edge-by-edge difference between the rippled fb edges and the same ring without ripple, worst of N = 6, 7 and 8. The rows are supply_jitter (25 ps, every corner) and supply_jitter_stretch (18 ps, printed only). All figures here are from the schematic.

## Fixture

The netlist is the injection rig that the mux and select benches use: the mux, the four starved stages with their banks, the V-I and the select counter, with the loop's loads on their taps (kit inverters for the detector and the output buffer on fb and for the prescaler on s2, the pump's mirror diode on icp, kit inverters on sel and pfd_en). The kit buffers that drive ref, park and inject and the kit inverters that set the band and ratio bits stand for the outside world, so they sit on their own clean supply. The pump is not in the netlist.

vctrl comes from an ideal source through 10 kOhm onto the loop filter's own capacitor (155 fF, both scaled with the corner). At 100 MHz that node has 0.7 of the impedance it has in the loop, so any coupling from the supply into vctrl through the V-I's devices is seen. It moved vctrl by 0.001 to 0.007 mVpp, worth about 0.01 ps.

The blocks' vdd is fed through a supply impedance:

| Element | Value | Reason |
|---|---|---|
| Source | vdd + 2.5 mV sin(2π 100 MHz t) | the package plane, where the ripple is |
| R | 0.5 Ohm x res_scale | a few micro-bumps and the on-die grid to the IP |
| L | 0.2 nH | bumps and the package route |
| C | 50 pF x cap_scale | on-die MOS decap around the IP, about 5000 um2 |

The resonance lies at 1.6 GHz with Q = 4, far above the ripple, so the pins see about the ripple of the plane, and the ring's own supply current gives the pins a little noise at its own frequency, which is the same in every reference cycle. The bench prints the 100 MHz component at the pins as a comment line: 5.02 mVpp at every corner, 5.1 to 5.3 mVpp in all, of which 0.1 to 0.3 mVpp is there before the ripple starts.

## Run

Each ratio gets its own band and vctrl for T_ref / N, found as the mux bench finds 4 GHz (`Tuning.setting`, two batches of free-running rings at the corner). The ring is parked while the V-I settles, then injected from the first reference edge after park. The V-I and the banks' switch nodes start from a short side run (see Settling). Three injected cycles let the ring settle, the next two are compared with each other, and the ripple starts at the next injection and runs for 10 ns (five reference cycles, one ripple period; it ran for two periods before, see Cost).

We measure the rising edges of fb, the last stage. fb is the edge that the output buffer forwards and the detector compares, and it carries the whole error that a reference cycle builds up, while the mux output lags that build-up by four stage delays.

The run without ripple is the same run before the ripple starts. Once settled it repeats every reference period, so the last unrippled cycle, repeated, gives the unrippled edge train for the whole ripple span. The bench checks that the two unrippled cycles agree within 0.1 ps, and at tt, ss and ff they agreed within 4 to 56 fs. This costs about 30 % less than a second run would. Where the two cycles differ by more, the bench simulates the same run without ripple in full, at the same step, and compares the edges with that run instead. The edges are then paired one by one over the span, whose ends move to the middle of a gap between edges. The bench fails if any run fails, if a reference cycle does not hold exactly N fb edges, if the two trains hold different numbers of edges, or if an edge lies a quarter of the shortest gap or more from its partner.

The ripple and the reference are locked (five reference cycles to one ripple period), so a run samples the error of a reference cycle at five ripple phases. Starting the sine at an injection puts them 18 degrees either side of the crests, which gives 0.95 of the crest-to-crest error, the most a locked ripple can give. A start half a nanosecond later would give 0.90. A ripple that drifts against the reference could reach the crests themselves, up to 5 % more than the bench prints.

## Settling

The periodicity check caught four cases on the way to the present settling:

1. Two settling cycles left 0.25 ps between the compared cycles at tt (N = 6), on the fb edge that arrives inside the sel window, since the ring was tuned 14 ps late.
2. Three cycles left 0.14 ps at ss (N = 6), with vctrl held behind the rig's 25 kOhm and 100 fF. vctrl was still relaxing from its start-up kick with a 3.3 ns time constant. The 10 kOhm and 155 fF hold settles in 2 ns at ss.
3. Three and four cycles still left 0.11 and 0.14 ps at ss (N = 6 and 8). The bank switch nodes of the open bits float, and their level climbs by a factor of about 0.6 less each cycle (bit 0 of the first bank from 153 to 162 mV over four cycles, its lowest level from -67 to -56 mV), which stretches the ring period a little each cycle. Six cycles bring it under 0.06 ps at the three corners. The figures of the first two ratios at ss moved by 0.01 and 0.02 ps between four and six settling cycles, so the drift hardly touches the figure, but the check holds the bench to it.
4. At ss and -40 C the drift barely decays (0.11, 0.12, 0.12 and 0.11 ps in cycles four to seven at N = 8), because the switch nodes leak far less when cold, and N = 8 failed the check after six cycles. That case is why the bench falls back to a second run.

The bench prints every unrippled cycle against the one before, from the first injection, so each run shows how its settling went. From 0 V under uic it has two parts. The first injections disturb the stack nodes inside the counter and the mux, which sit on the select and injection path (a run saving them at ss, N = 6, saw xctr.enkc move 489, 17 and 6 mV in its first three cycles and xline.xmux.pb2 -54, -10 and -1.4 mV). These are gone after three cycles, and nearly all of the change sits on the injected edge (the gap that closes on it went 321.8, 317.3, 316.8 and 316.6 ps while the other five periods held within 0.02 ps). The banks' switch nodes then drift on, and at ss they set the remaining cycles.

The bench therefore starts the banks' switch nodes near their settled levels. A side run holds two banks at the ratio's band on square waves of the ring period and of the reference period (edges a quarter of a ring period) for ten reference cycles, with the V-I at the ratio's vctrl beside them. Each switch node of the ripple run then starts at the level that its bank reached on the plateau where its own node is parked, and the V-I starts where the side run left it. The side run takes about 5 core-seconds a ratio, and is made at the corner, band and vctrl of the run it serves. Against the same cycle of the run without seeds (fs, ss):

| N | 4th to 5th cycle, from 0 V | 4th to 5th cycle, seeded | 7th to 8th cycle, from 0 V (six settling cycles) |
|---|---|---|---|
| 6 | 141.1 | 58.5 | 19.7 |
| 7 | 171.0 | 57.1 | 34.7 |
| 8 | 177.8 | 48.3 | 45.2 |

With the seeds, three settling cycles pass the check at ss. Two do not, since the counter's and the mux's nodes are still settling (3rd to 4th cycle at ss, N = 6: 0.62 ps from 0 V, 0.48 ps seeded). A shorter lead did not work either. With the V-I seeded and park released 0.25 ns into the run, the ring ran slow for its first cycles at ss (481, 402 and 349 ps against 333 ps), and N = 6 failed with a compared cycle of 5 fb edges. We did not find the cause in the time we had. A likely one is the stage supply nodes, which start at 0 V under uic and can kick vbp and vbn through the head and foot devices, and the bench keeps its lead. Only a run with the counter and the mux in it can give their levels, so a side run cannot take the first three cycles away.

## Time step

Timing is the figure, so it was run at several steps (tt, N = 8, one version of the bench with the ripple started 1 ns into a cycle, two settling cycles and vctrl behind 25 kOhm):

| Step (ps) | jitter (ps) |
|---|---|
| 6 | 13.02 |
| 4 | 13.62 |
| 3 | 14.10 |
| 1.5 | 14.25 |

A coarse step reads low, because trapezoidal integration at 6 ps damps the ring's response to its supply. The step is 3 ps. The final bench run at tt with `--step 1.5e-12` (wall time 727 s) gave:

| N | 3 ps (ps) | 1.5 ps (ps) |
|---|---|---|
| 6 | 14.170 | 14.213 |
| 7 | 13.977 | 13.993 |
| 8 | 13.909 | 14.176 |
| worst | 14.170 | 14.213 |

N = 8 moves by 0.27 ps, just inside the 0.3 ps we allow, and the worst ratio by 0.04 ps. Steps above 3 ps save little: a 4 ps run took only 11 % fewer Newton iterations, because each step then needs more of them.

## Results

`signoff sim signoff/siatick.toml ripple --corner CORNER` (schematic; the machine was shared with other runs, load average 6 to 8 on 8 cores; run before the rig carried the reference stages, see Cost for the present figures):

| Corner | N = 6 (ps) | N = 7 (ps) | N = 8 (ps) | jitter_pp_ps | 100 MHz at the pins (mVpp) | Wall time (s) |
|---|---|---|---|---|---|---|
| tt | 14.170 | 13.977 | 13.909 | 14.170 | 5.018 | 526 |
| ss | 13.498 | 13.221 | 13.963 | 13.963 | 5.020 | 411 |
| ff | 13.977 | 13.457 | 13.443 | 13.977 | 5.013 to 5.015 | 507 |
| ss at -40 C | 18.964 | 18.731 | 19.265 | 19.265 | 5.019 to 5.020 | 645 |
| ff at 125 C, 0.665 V | 13.479 | 12.862 | 13.033 | 13.479 | 5.014 to 5.015 | 511 |

The crossings were run with `--corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=0.665`. At ss and -40 C the N = 8 run failed the periodicity check (0.106 ps), so that figure comes from the comparison with a second run without ripple. Against the last unrippled cycle of its own run it read 19.43 ps, 0.16 ps more, which is the drift of the banks' switch nodes.

Both rows are met at tt, ss and ff, with 44 % margin to 25 ps and 22 % to the 18 ps stretch. The line bench's supply sensitivity S at the lock point predicted 2 ns x S x 5 mV x 0.95, that is 14.1, 13.3 and 13.8 ps at tt, ss and ff. The edges move by about +/-7 ps, nearly symmetric about their unrippled times. Slow and cold is the worst case, at 19.3 ps (23 % margin to 25 ps, and over the stretch), as the line bench's S of -1.98 /V there predicted. The design review put most of S on the always-on bypass devices and the mux's own supply (see the line's supply sensitivity note), and we left the blocks unchanged because every case keeps more than 20 % margin.

## Cost

A ratio's run is about 33 ns of simulated time at tt (34 ns at ss) at a 3 ps step: 1.2 to 2.2 ns of park while the V-I settles, 1.1 ns to the first injection, 10 ns of settling and compared cycles and the 20 ns span. Six settling cycles made it 39 to 40 ns. The deck holds about 290 BSIM-CMG devices, 166 of them in the select counter, and takes about 3.2 Newton iterations a step, about 3 core-seconds a simulated nanosecond on an idle machine. The tuning adds about 40 s and the side runs about 5 s a ratio.

User CPU time of the whole bench, `time signoff sim signoff/siatick.toml ripple --corner CORNER -j 1` (schematic; the machine was shared with other simulation jobs, load average 4 to 7 on 8 cores):

| Corner | Settling | N = 6 (ps) | N = 7 (ps) | N = 8 (ps) | jitter_pp_ps | User CPU (min) | Wall time (s) |
|---|---|---|---|---|---|---|---|
| tt | six cycles from 0 V | 15.052 | 15.239 | 12.614 | 15.239 | 9.47 | 596 |
| tt | three cycles, seeded | 15.049 | 15.217 | 12.606 | 15.217 | 7.71 | 469 |
| ss | six cycles from 0 V | 14.087 | 13.930 | 13.352 | 14.087 | 8.04 | 483 |
| ss | three cycles, seeded | 14.084 | 13.927 | 13.349 | 14.084 | 6.66 | 400 |
| ff | three cycles, seeded | 14.763 | 15.338 | 13.248 | 15.338 | 8.27 | 498 |

At tt and ss the figures moved by at most 0.022 ps (tt, N = 7), and every compared pair of the seeded runs agreed within 3 to 59 fs. At ff the bench cost more than at ss, and its saving there is not measured. The results table above was run before the injection rig carried the reference stages (sia_refline), and the figures now read up to 1.3 ps higher at tt and ss (worst ratio 15.24 ps at tt, N = 7). Both rows are still met. The bench was not run at ff with six cycles in this round, nor at ss and -40 C with the seeds.

That is still above the 5 core-minutes a block bench may take. The seeds and the shorter settling cut the user time by 17 to 19 %, so on an idle machine the bench should take about 5.3 core-minutes a corner (6.5 with six cycles from 0 V). Even with no settling cycles at all a ratio would take about 27 ns, and the bench about 4.7 core-minutes a corner: the span alone, 20 ns at three ratios, is 3 core-minutes, and the compared cycles, the time before the first injection and the tuning take most of the rest. A second run without ripple in place of the settling would cost more (about 55 ns a ratio), and a larger step reads low (above).

### Where the time goes

ngspice's own accounting (`rusage all` after the run) of the N = 6 run at tt, with the decks of the bench before the changes below, gives 11 222 time points for 33.05 ns, nearly all at the 3 ps limit, and 3.33 Newton iterations a point. Device evaluation took 88.9 of the 96 s of the run, and factoring and solving the matrix 3.7 s. Only one time point was rejected, so the truncation error never sets the step. The whole bench at tt took 16 s for the first tuning batch, 19 s for the second, 4 s for each side run and 80 to 100 s for each ratio's run.

A run's cost is therefore set by its length at 3 ps and by the iterations a point. Options that act on the truncation error (trtol, chgtol) change nothing, and the Newton tolerances move the iteration count only a little, because most points need a third iteration whatever the tolerance. Each change below was made to the bench's N = 6 deck at tt and run by itself with ngspice (user CPU times on a machine shared with other runs, load average 2 to 5, so they scatter by about 10 %; the iteration count is the steadier measure):

| Options added to the N = 6 run (tt) | Newton iterations | User CPU (s) | N = 6 (ps) |
|---|---|---|---|
| none | 37 378 | 96.0 | 15.049 |
| reltol=2e-3 | 36 561 | 91.0 | 15.042 |
| vntol=1e-5 | 36 811 | 91.3 | 15.053 |
| abstol=1e-8 (in place of 1e-10) | 37 378 | 85.3 | 15.049 |
| trtol=14 chgtol=1e-13 | 37 372 | 87.1 | 15.049 |
| reltol=5e-3 vntol=1e-5 | 35 338 | 76.2 | 15.061 |
| reltol=1e-2 vntol=1e-5 | 34 849 | 91.8 | 15.058 |

With reltol=5e-3 and vntol=1e-5 the N = 8 run took 36 222 iterations and read 12.641 ps against 12.606 ps. The bench now runs its ripple and side runs with these two tolerances. A solver retry still puts its own tighter ones after them, and ngspice keeps the last value given. The tuning runs keep the defaults, so the bands and vctrl are those of the mux bench's method.

The first tuning batch timed bands 0, 21, 42 and 63 at mid-rail, and now times the first three. At tt band 42 is already slower than 3 GHz needs (434 ps against 333 ps). At ff it is not (276 ps), and the bands for N = 6 and 7 are found on the line through bands 21 and 42, which is close to straight (126, 201 and 276 ps at bands 0, 21 and 42). The batch took 12 s in place of 16 s at tt, and the bands and vctrl came out the same there (26, 18 and 12). At ff the bench chose bands 58, 45 and 35.

The whole bench, `/usr/bin/time -v signoff sim signoff/siatick.toml ripple --corner CORNER -j 1` (schematic, one corner at a time or two side by side, other simulation jobs on the machine):

| Corner | Bench | N = 6 (ps) | N = 7 (ps) | N = 8 (ps) | jitter_pp_ps | User CPU (min) | Wall time (s) |
|---|---|---|---|---|---|---|---|
| tt | before, one ngspice run of ours beside it | 15.049 | 15.217 | 12.606 | 15.217 | 6.17 | 371 |
| tt | tolerances and three sweep bands | 15.050 | 15.226 | 12.609 | 15.226 | 5.10 | 307 |
| ss | tolerances and three sweep bands, beside the ff run | 14.086 | 13.925 | 13.361 | 14.086 | 6.28 | 382 |
| ff | tolerances and three sweep bands, beside the ss run | 14.759 | 15.391 | 13.317 | 15.391 | 6.81 | 415 |

Against the last CI run (tt 15.22, ss 14.08 and ff 15.34 ps) the worst ratio moved by 0.01, 0.01 and 0.05 ps, and every compared pair agreed within 4 to 58 fs, so no run fell back to a second run. The ss and ff times were taken two runs at a time with other runs on the machine (load average 4 to 5), which costs each run more user time than an idle core does, so they are not comparable with the tt row. The saving measured at tt is 17 % of the user time, part of which is the lighter load of that run.

The bench is still above 4 core-minutes a corner. The span alone, 20 ns at three ratios and about 2.7 core-seconds a nanosecond, takes about 2.7 core-minutes at tt, and the compared cycles, the tuning and the side runs add about 1.2 more. Even with no park lead and no settling cycles the bench would take about 4 core-minutes at tt, and more at ff. The following were not tried in the time we had:

- A shorter park lead with the stages' supply nodes seeded (about 1.1 ns a ratio, 3 core-seconds). The last attempt without those seeds failed at ss (see Settling).
- The V-I seeded in the tuning rings, which would shorten each ring run by most of its 0.9 to 2.2 ns of V-I settling (about 15 core-seconds).
- A coarser step before the compared cycles. ngspice holds one largest step for a whole transient, so this needs a second deck that starts from the first one's node voltages, and a 4 ps step saved only 11 % of the iterations (see Time step).

### One ripple period

Ripple and reference are locked, five reference cycles to one ripple period, so once the supply network has taken up the sine a second period repeats the first. We read the edges of the CI run of 0ff49e3 again over the first 10, 12 and 14 ns of its 20 ns span (its waveforms, no new simulation). Over the first 10 ns every ratio at tt, ss and ff read within 0.042 ps of the 20 ns figure (tt N = 7 15.184 against 15.226 ps, the largest change), and the worst ratio of each corner within 0.042 ps. The span is now one ripple period, 10 ns.

`signoff sim signoff/siatick.toml ripple --corner tt -j 1` (schematic, the machine loaded with four other simulation jobs, load average 6 to 7 on 8 cores) then read 15.050, 15.184 and 12.592 ps at N = 6, 7 and 8 (jitter_pp_ps 15.184, against 15.226 before) in 3.7 minutes, against 5.9 minutes for the same bench in the CI run of 0ff49e3.
