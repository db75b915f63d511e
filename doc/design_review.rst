Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic, and a second
reading of the plan and the specification added cases C1 to C4. The first closed loop was then
reviewed as netlists, benches and waveforms, which gave F1 to F10. The table keeps each finding
that held, what we changed, and the run or test that covers it. A row that says "not built
yet" or "open" has a matching entry in ``signoff/pending``.

Figures come from the schematic (transistors with junction areas and estimated wire loads)
unless a row says the model or the RTL. Each names the bench that made it, run through
``signoff sim signoff/siatick.toml BENCH --corner C`` on this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - R1
     - Loop gain out of the 8 to 25 MHz window at ss or ff once R and C spread, because the
       starving share and the V-I factor were not counted.
     - high
     - Centre G at 0.156 and leave -19 % and +24 % for everything but R and C. The model prints
       G at both compliance ends of each ratio's band and its two neighbours.
     - Model bench rows bandwidth_low and bandwidth_high at tt, ss and ff, from G over the
       whole compliance window; ``model.bandwidth_hz`` unit test (G = 0.0956 gives 8.0 MHz,
       0.2677 gives 25.0 MHz). With the op-amp V-I, the fully starved stage and the pump
       biased from the V-I's linear part, the model bench gives 8.8 to 12.9 MHz at ss and 13.5
       to 21.6 MHz at ff over that window (``doc/notes/vi-gain.md``), and the transistor loop
       at N = 8 decays with G = 0.159 at tt and 0.174 at ff (loop bench, project row
       loop_gain).
   * - R2
     - A search that ends on code 0 or 63 counts at mid-rail and can set cal_fail although the
       band reaches the target at the compliance end.
     - high
     - Bands sized so code 0 sits at least one count above 4.0 GHz and code 63 one count below
       3.0 GHz at mid-rail at every corner. At an end code the verifying count is accepted
       within 14/256 of the target, and the 1 us lock timeout catches a band that still can't
       be pulled in.
     - Line bench ``mid_code0_ghz`` and ``mid_code63_ghz`` rows. Logic bench (model, tt table)
       cases end_band_code0 (3.92 GHz at mid-rail, 4.04 GHz at the compliance top: locks on
       band 0), end_band_code63, search_out_of_codes and end_band_out_of_reach (cal_fail and
       irq).
   * - R3
     - A band plan made at tt alone puts the lowest band above 3.0 GHz at ff.
     - high
     - Plan derived from the line at ss and ff with the cap and resistor scaling
       (``doc/notes/line-band-plan.md``).
     - Line bench at tt, ss and ff.
   * - R4
     - The fine range of one band is smaller than one step plus one count, so a search that
       ends one off never locks.
     - high
     - Fine range of 18 to 20 % at every corner. Near code 0 at ss one step is 5.1 %, so the
       bench checks the reach of the search at the step where it is largest.
     - Line bench rows fine_range and fine_reach. Logic bench case
       search_one_band_one_count_off (1.9 % off, locks).
   * - R5
     - A 10 ps lock window is narrower than the ripple error, so far is high most cycles.
     - high
     - Window of about 20 ps (16 to 30 ps over corners), far held for a whole reference cycle,
       and a lock rule that tolerates far in up to half the cycles (see C1).
     - Detector bench ``window_ps`` at each corner. Ripple bench ``jitter_pp_ps``: 14.17, 13.96
       and 13.98 ps at tt, ss and ff against 25 ps (N = 6, 7 and 8, vctrl held, 5 mVpp of
       100 MHz through the supply impedance), 19.27 ps with slow devices at -40 C. Logic bench
       cases far_one_cycle_in_five and ripple_offset_jitter, each holding lock for 10 us, and
       ripple_jitter_hold_100us (100 us, see C1).
   * - R6
     - Logic outputs that change just after a reference edge open the PFD inside a window.
     - high
     - The counter retimes park and inject on the reference falling edge and opens the PFD only
       on a sel falling edge.
     - Select bench ``first_error_ps`` and ``count_errors`` from park with on-time and early
       starts, arrivals 0.1 to 1.95 ns, N = 6 and 8. The loop bench starts from park with the
       logic driving park, inject and the pump enable.
   * - R7
     - sel and selb overlap at the sel rise and pull the mux output low.
     - high
     - selb comes straight from the counter's launch stage and sel is its inverse.
     - Mux bench ``least_level_frac``, the window's highest level less its deepest fall.
   * - R8
     - The mux's ref and fb paths see different inner-node charge.
     - medium
     - Two OAI22 halves with opposite stacking. Skews are budgeted as a worst-case sum.
     - Mux bench ``ref_fb_skew_ps``: 0.05, 0.29 and 0.05 ps at tt, ss and ff since the
       reference passes through two ring stages (``sia_refline``) ahead of the mux, the
       counter and the detector; the worst of 20 mismatch seeds is 1.88 ps. Loop bench
       ``injected_error_ps`` (see C2).
   * - R9
     - A lost reference stops the ring and freezes lock.
     - high
     - A fallback timer in the counter retires sel about 1.5 ns after it rises without a
       reference edge (lengthened from 0.5 ns for F3), and the PFD is reset when sel falls. A
       watchdog in the cnt_clk domain clears lock and the pump.
     - Select bench ``lost_ref_edges`` (25, 24 and 25 at tt, ss and ff). Logic bench case
       reference_stopped (lock, pump and irq cleared 62.9 ns after the stop).
   * - R10
     - A 100 ns loop run is too short to print lock_ns at the bandwidth floor.
     - high
     - The loop run is 110 ns, of which about 88 ns follow the first injection; the lock time is
       counted from that injection.
     - ``model.settle_time`` unit test: 34 cycles (68 ns) from a 10 degree start at
       G = 0.0956. Loop bench lock_ns at tt, ss and ff.
   * - R11
     - CPU budget counted one run where CI holds about twenty.
     - medium
     - Budget the whole of CI (see F8).
     - ``doc/cpu.md``, from the last CI run.
   * - R12
     - A model-agreement metric normalised to its peak is blind to the loop gain.
     - medium
     - Compare the peak and the 30-cycle sum of the vctrl excursion, each within 20 %.
     - ``model.error_pct`` unit tests (G = 0.16 against 0.10 fails, against 0.15 passes). Step
       bench ``error_pct`` at tt, ss and ff.
   * - R13
     - Buffer duty-cycle budget had no margin.
     - low
     - dcd_pct in points of duty, worst of 20 seeds. A two-stage buffer: an 8/9-fin input
       stage sized for the seeds' worst draw and a 64/76-fin output stage that narrows the
       nominal skew's drift over corners. The bench's input edges match the ring's fb node at
       4 GHz at each corner.
     - Buffer bench over 20 seeds: skew 2.32, 2.02 and 2.70 ps, dcd 0.93, 0.81 and 1.08 points
       at tt, ss and ff (``doc/notes/buf-mismatch.md``).
   * - C1
     - The lock window (16 ps at ff) is smaller than ripple, pump offset and 5 sigma of random
       jitter together (about 26 ps), so a healthy loop can report cal_fail.
     - high
     - Lock is declared at the end of a 64-cycle block with far high in at most half of it,
       and lost when a count that rises by one for each far cycle and falls by three for each
       clean one reaches 32 (``doc/notes/logic-control.md``).
     - Logic bench case ripple_offset_jitter: 16 ps window, 10 ps offset, 12.5 ps of 100 MHz
       ripple and 1.5 ps rms of jitter, far high in 40 % of cycles, lock held for 10 us. Case
       ripple_jitter_hold_100us (model at tt): 16 ps window, 20 ps peak to peak of 100 MHz
       ripple (above the ripple bench's 14.2 ps), 2.5 ps rms of error a reference cycle (the
       noise estimate gives 2.49 ps at the detector), the fitted 3.3 ps offset; lock at
       4.07 us, far high in 4.1 % of cycles, held for 100 us, where the plain 4-of-16 rule
       would have dropped lock 9 times.
   * - C2
     - Injected-cycle error is judged on matched devices, although pump mismatch alone can
       take 3.5 ps at one sigma.
     - high
     - Fixed-seed mismatch runs of the mux, detector and pump benches, with the worst combined
       offset added to the injected-cycle error.
     - ``make mismatch``: 20 seeds of the mux and of the detector with the pump at tt, ss and
       ff. The mux's skew stays within 1.9 ps, while the detector with the pump spreads its
       offset by 5 to 7 ps at one sigma. The loop bench adds the worst seeds' shift in the
       direction of its own error: 14.83 ps at tt and 14.20 ps at ss against 10 ps
       (``doc/notes/mismatch-runs.md``, open).
   * - C3
     - A band search can leave one step plus one count, more than the 56 ps the select windows
       were sized for. A slow ring then loses an edge at the first injection.
     - high
     - sel retires after the later of the reference and fb edges. The late side is then limited
       by the ring itself: behind the injected edge the ring's own pulse is only T/2 less the
       lateness wide (``doc/notes/select-late-ring.md``). The search keeps a band only while
       its count is above the target, so it ends on the fast side and leaves the ring at most
       one count late.
     - Select bench ``detuned_failures``: early starts by one step plus one count and by
       150 ps read true within 3.3 ps at every corner; late starts beyond about 55 ps (N = 8)
       and 65 ps (N = 6) fail (open).
   * - C4
     - After the reference stops and returns, lock can be declared again with the pump off.
     - high
     - The watchdog event is latched, lock_lost and irq are set when clk returns, the sequence
       restarts under auto_relock, and the lock blocks are held in reset while cp_en is low.
     - Logic bench case reference_stopped, and the planted fault
       ``lock_blocks_run_with_pump_off`` (14 of 17 cases fail).
   * - F1
     - No own device carried junction area or perimeter, so none had junction capacitance.
       With them the first line ran at 3.59 GHz at ss for code 0, below 4.03 GHz.
     - high
     - One per-fin rule from the kit's design rule manual (fin pitch, gate pitch and gate
       width) in ``spice/junction.sp``, on every own device and on the kit driver cells of the
       benches. The stage and bank were doubled and the bands re-planned.
     - Line bench at tt, ss and ff; every timing bench after the change.
   * - F2
     - The ff loop false-locked: sel retired a fixed delay after the reference, so a ring later
       than about 45 ps lost its fb edge and the loop sat at -40 ps.
     - high
     - sel retires through a gate on ref and fb, about 30 ps after the later edge.
     - Loop bench at ff: locked in 35.98 ns from a 54.4 ps start, injected-cycle error
       0.59 ps. Select bench detuned starts (see C3). At ss the late start loses the ring's
       pulse at the first injection on the present line (``doc/notes/loop-ss-late-start.md``,
       open).
   * - F3
     - One missing reference edge pumped down for about 0.45 ns and kicked the error by about
       80 ps.
     - high
     - A timer in the detector cuts any one-sided pulse after about 110 to 150 ps and holds
       both flops clear until the hold delay after sel falls. The counter's fallback was lengthened to about 1.5 ns
       (1 MOhm), so a ring stalled by a missing edge is injected back in phase two windows
       later.
     - Detector bench ``one_sided_ps`` (127.4, 150.4 and 111.9 ps at tt, ss and ff, windows
       held 1.5 ns) and ``linear_to_ps``. Step bench ``dropout_cycles``: one reference edge
       left out while locked, back within the lock window in 8, 8 and 7 cycles at tt, ss and
       ff (at most 30). With the timer on an off device's capacitance the fallback is 1.33 to
       1.89 ns at six crossings, inside the 1.22 to 2.1 ns the recovery needs, and the missing
       edge recovers in 7 cycles with slow devices and R and C at 0.85 and in 9 with fast
       devices and R and C at 1.15 (``doc/notes/crossing-fallback-timer.md``).
   * - F4
     - The counter was not the TSPC counter specified, and its mode latches held their level
       through ideal 100 kOhm resistors.
     - medium
     - TSPC Johnson counter, transmission-gate latches with clocked keepers, and a fallback
       timer of a resistor into an off device's overlap and junction capacitance, whose delay
       follows the resistor rather than the threshold.
     - Select bench at tt, ss and ff: fallback 1.52, 1.76 and 1.32 ns. Rows fallback_short and
       fallback_long run the select bench's shortest case at the two crossings where the timer
       is shortest and longest (1.33 and 1.89 ns, within 1.22 to 2.1 ns).
   * - F5
     - The fixed wire load on each switch node weakened the low bank bits, so binary carries
       were 3 to 5 ordinary steps and ss missed a third of a step of overlap.
     - high
     - Switch fins in step with the weight, capacitors set from measured carries so that every
       bit is binary midway between ss and ff.
     - Line bench rows band_overlap, band_carry_low and band_carry_high at tt, ss and ff.
   * - F6
     - sia_vi mirrored 40 nm diodes into 20 nm heads and feet, so the copy ratio moved with the
       corner.
     - medium
     - Every mirror pair at 40 nm.
     - Line bench k_rel and pump share at the lock points; model bench G.
   * - F7
     - Benches that could pass a broken circuit: the select bench tuned the ring to exactly N
       times the reference, the loop bench printed figures from an unsettled run and did not
       check its start, the divider bench used 20 ps edges, and the mux bench drove the V-I
       from an ideal source.
     - high
     - Detuned starts in the select bench. The loop bench fails when its first compared window
       is more than 10 % from 55.6 ps and prints injected error, power and gain only from a
       locked run. The prescaler runs on a free-running ring at codes 0 and 63, which exposed a
       divide-by-8 at ss and code 63 (fixed with a two-inverter clock input in sia_div2). The
       mux bench drives vctrl through 25 kOhm with the filter capacitance.
     - The benches themselves at tt, ss and ff.
   * - F8
     - CI cost: the loop run took 46 minutes a corner and CI about 95 minutes on 8 cores.
     - high
     - Detector flops of own devices (the kit flops brought 2,236 parasitic elements), abstol
       on every deck, a 4 ps step with reltol 1e-3 in the loop (a run at 2 ps agrees, see
       ``doc/cpu.md``) and a 110 ns loop run. The step bench makes two runs from the loop's
       own lock point, each under 15 minutes. The detector sweeps run at 3 ps, the divider at
       1.5 ps and the select starts at 4 ps, each checked against a finer run. The pump fault
       is aimed at the detector bench through a typical-corner row on the pump's direction.
     - ``doc/cpu.md`` from the last CI run: 30.5 minutes and 166.0 core-minutes of bench runs
       (186.6 in the slowest run of the same circuits), every transistor loop simulation within
       15 minutes and every block bench within 5.
   * - F9
     - numpy and scipy were missing on a new machine, so ``make test`` failed.
     - medium
     - The Makefile installs requirements.txt before any target that imports a package.
     - ``make test`` in a fresh clone (CI).
   * - F10
     - Single-simulation benches were Python deck generators.
     - low
     - The divider bench is a plain deck. The other benches search or loop (band, window,
       seeds), so they stay short scripts.
     - Read at the next review.
   * - F11
     - With ring-like edges on both detector inputs the counter retired sel (29.6 and 47.4 ps
       after a late fb and a late reference at tt, 38.4 and 54.8 ps at ss) while the later
       flop was still setting (33 to 44 ps at tt, about 60 ps at ss). The undelayed sel in the
       set stack slowed or lost the later pulse, so linear_range read 62 ps at tt and far was
       set at zero error at ss, which would keep lock from being declared there.
     - high
     - Each set stack has a second device on a tap of the hold-delay chain, so the later flop
       sets at full strength until the hold takes over, and the cut timer's precharge waits for
       the delayed hold as well (``doc/notes/pfd-ring-edges.md``).
     - Detector bench at tt, ss and ff: lock window 20.37, 29.25 and 19.07 ps, linear to 86,
       89 and 85 ps. The loop at ss and N = 8 locks from the 10 degree late start.
   * - F12
     - The loop gain leaves 8 to 25 MHz at three crossings of the corner ranges, where R and C
       and the starving share pull the same way: 5.7 MHz with fast devices and R and C at 1.15,
       26.2 MHz with fast devices at 125 C and 0.665 V, 25.2 MHz with slow devices and R and C
       at 0.85.
     - high
     - Open. The architecture's first remedy, a pump current from a switched-capacitor
       reference that tracks Cf, with a V-I slope free of res_scale
       (``doc/notes/crossing-loop-gain.md``).
     - Model and step benches at those crossings (``make crossings``).
   * - F13
     - With every wire load doubled, code 0 at ss falls to 3.67 GHz (below 4.03), the top carry
       grows past 1.5 steps at ss and ff, and the select bench finds no band for its early
       starts at ss.
     - medium
     - Open.
     - ``make wireload`` (``doc/wireload.md``).
   * - F14
     - At ss and N = 8 the search can end on code 0 with the ring up to about 8 counts slow,
       which starts 110 to 130 ps late, while the transistors capture only about 55 ps; the
       model corrects every window and still locks in 4.08 us.
     - high
     - The search accepts a slow code 0 only while its latest start, the bound plus one count,
       stays within 52 ps (2 counts short at N = 8, 1 at N = 6 and 7; doc/notes/logic-capture-limit.md). The select bench prints late_capture_ps, the largest late start at N = 6 and 8
       whose windows read true, as the project row late_capture (at least 52 ps). The model
       loses a window that starts later than its own bench's measured capture limit (far set, no
       correction), so a start the chip would lose ends at the lock timeout in the model too
       (doc/notes/select-capture-limit.md).
     - Select bench at tt, ss and ff (late_capture 53.95, 55.28 and 52.62 ps in the CI run of 11ac2cb);
       logic-bench cases code0_beyond_capture (count 122.5, cal_fail, one search),
       code0_inside_capture (126.5, lock), and the same at N = 6 and 7 on the ss table; model
       tests of a start past the limit.
   * - F15
     - Step bench at tt, 69 %. vctrl drifts before the step because the banks' floating switch
       nodes start at 0 V, and the model's G (0.161) comes from free-running rings, below the
       loop's (about 0.2).
     - high
     - Partly. Every loop deck starts the banks' off switch nodes at their holding level from
       two short runs of the line (doc/notes/loop-bank-switch-nodes.md). The step run carries 8
       cycles of tail, and its baseline follows a drift or a settling that turns over through
       that tail, which twin runs without the step confirmed at ff within 0.05 mV. The step
       starts from the injected ring. The model fit with dT/dv from a ring injected at the lock
       points (10 mV either side) and the pump's gain near the offset is built
       (MODEL_FIT=injected, make model-injected) and brings the model close to the transistors,
       but it reads G from 0.107 at ss to 0.315 at ff, and three attempts to re-centre the gain
       did not keep bandwidth_high at ff and loop_gain at ss together. A fourth, a
       switched-capacitor pump reference simulated alone, tracks its capacitor within 4 % but
       settles too slowly for the pump decks' start (doc/notes/loop-gain-share.md). The rows
       therefore keep the free-running fit, and
       model_agreement stays open until the gain's spread is mended (pending).
     - Step bench at tt, ss and ff on the free-running fit (model_agreement, pending); make
       model-injected for the injected fit; tests/test_drift_baseline.py,
       tests/test_injected_ring.py.
   * - F16
     - model/params_tt.toml and bench/mismatch_seeds.toml predate the circuits the benches
       read them with.
     - high
     - model/params_tt.toml, params_ss.toml, params_ff.toml and bench/mismatch_seeds.toml record
       a sha256 of every netlist and of the corner parameters they were made from
       (model/sources.py). The logic bench and the loop bench refuse a table whose digest
       differs from the tree's and name the make target that regenerates it. The logic bench
       runs the three tables.
     - tests/test_sources.py and tests/test_mismatch.py edit a netlist in a copy of the tree and
       see the refusal; the logic bench at every CI run.
   * - F17
     - injected_error at ss, 11.65 ps with the seed table's worst shift (-10.4 ps); the
       reference stages' dummy load is lighter than the buffer's first stage on fb.
     - high
     - The reference stages carry a copy of both stages of the output buffer and the counter's
       extra fb fin as their load. The detector's clock inputs went to 2 and 4 fins and the
       pump's bias-loop amplifier to 16 fins (doc/notes/cp-mismatch.md). The loop run stays
       matched, and the loop bench measures the shift of the seed table's worst mux and detector
       seeds itself on short mux and detector windows, both ways, and adds the one that ends
       furthest out (doc/notes/mismatch-runs.md).
     - Loop bench at tt, ss and ff, injected_error with mismatch (5.58, 9.26 and 4.51 ps in the CI run of 11ac2cb); make mismatch for the seeds.
   * - F18
     - With the wire loads doubled, ss code 0 at mid-rail falls to 3.64 GHz, below 4.03.
     - high
     - Open. Resize the ring, the bank, the mux and the reference stages together.
     - ``make wireload`` (``doc/wireload.md``); line bench rows at twice the load.
   * - F19
     - CI at 214.5 core-minutes, with two transistor loop runs a corner.
     - high
     - The missing reference edge moved into the loop bench's run after its held cycles, so the
       step bench makes one transistor run; the ripple bench runs its own decks at looser Newton
       tolerances (``doc/notes/loop-count-stop.md``, ``doc/notes/ripple-bench.md``).
     - ``doc/cpu.md`` from the last CI run.
   * - F20
     - The model's preset voltage is fitted from a transient that ends before the preset
       settles (0.3111 against 0.3325 V at ss).
     - medium
     - The leak deck runs 120 ns past the preset, about eight time constants at ss, and the fit
       refuses a trace shorter than six (doc/notes/model-fits.md).
     - Model bench at ss: v_preset 0.33304 V against 0.33307 V from a run to 400 ns;
       tests/test_model_fit.py.
   * - F21
     - Lock is declared at a far rate that the loss rule drops within seconds.
     - medium
     - Lock is declared only with far high in at most a quarter of a 64-cycle block; the loss
       rule keeps such a loop for about 2200 years on average (doc/notes/logic-lock-rate.md).
     - Logic-bench case far_rate_between_rules (far in 41.6 % of the samples: no lock, cal_fail
       at the timeout).
   * - F22
     - cp_en, preset, the ratio and the band reach the core unretimed; a reference lost during
       the search ends in cal_fail with no retry.
     - medium
     - Every control to the core is a flop on clk, so band, r, park, inject, cp_en and preset
       change together on one clk edge, and a ratio write while locked opens the loop on the
       edge that moves r. A second watchdog restarts a search whose count window outlived clk
       (doc/notes/logic-lost-reference.md). In the core, sia_sync latches cp_en, preset, r and
       band onto the reference falling edge on which sia_ctr takes park and inject, and a low on
       cp_en passes at once, so the watchdog's clear reaches the pump with the reference stopped
       (doc/notes/core-retiming.md).
     - Logic-bench cases ratio_change_while_locked, reference_lost_mid_search (with and without
       auto_relock). Loop bench at tt and ss, N = 8: control_skew_ps 57.90 and 55.81 (project
       row control_skew, at most 250 ps), every control 37 to 112 ps after the falling edge,
       hold 32 and 34 ps; lock, injected error, loop gain and recovery as before. The CI run
       named in doc/cpu.md gives the figures at all three corners. A short run
       of sia_sync alone at tt with the reference stopped high and low.
   * - F23
     - The V-I's fixed current follows the supply and sets most of the random jitter.
     - medium
     - Open. A supply-independent fixed current with the loop gain re-budgeted.
     - Ripple and model benches.
   * - F24
     - The random-jitter estimate counts the mux's edges, not fb's, and leaves out the
       reference stages.
     - medium
     - The output edges are fb's, 1 to N ring periods after the injected edge, and the
       detector compares the N-th with the next reference edge. The two reference stages are
       kicked node by node in their own transient and their devices' noise lands on the
       injected edge, as does their share of the V-I's noise. The V-I's noise is taken as
       currents into vbn and vbp to 100 GHz, through sensitivities from kicks on vbn and vbp
       (``doc/notes/noise-estimate.md``).
     - Model bench at tt: rj_ps 1.430 ps (random_jitter, at most 3.5 ps), an estimate from device
       noise and simulated sensitivities; ``tests/test_noise.py`` holds fb's edge pattern, and
       the mutation tests plant the mux's pattern.
   * - F25
     - The counter's fallback timer and the detector's cut rest on capacitance that no corner
       moves.
     - medium
     - Open. A bias current into a capacitor that follows cap_scale.
     - Fallback rows at both crossings.
   * - F26
     - The loop bench stopped at a fixed 110 ns, so a loop settling late would give no lock
       figure although it locked inside 150 ns.
     - medium
     - The run pauses every 5 reference cycles and stops 20 held windows after settling,
       bounded by 95 reference cycles from the first injection, past which the bench fails
       (``doc/notes/loop-count-stop.md``).
     - Loop bench at tt, ss and ff: lock_ns 37.96, 45.95 and 27.97, the stop at 102.5, 108.5
       and 90.5 ns; ``tests/test_loop_count.py``.
   * - F27
     - The detector has grown hold chains and set stacks around a retire race.
     - low
     - Weighed and not taken. Without the hold chain and the set devices on shset the
       detector has 75 devices, not about 55, because the cut timer and the disarm stacks
       stay. The counter would retire from ``both`` and keep the ref and fb NAND while
       pfd_en is low. That places sel's fall on the detector's clear, about 80 ps after the
       later edge at tt and 103 to 105 ps at ss, past fb's fall for a ring on time at ss.
       The select and mux benches would also need the detector
       (``doc/notes/pfd-own-clear.md``).
     - Detector bench on a prototype with closes after its clear: every row met at tt,
       linear_range 62 ps at ss (89 today). Select bench with the retire delayed by 40 ps
       (tt) and 57 ps (ss): late_capture 61.10 ps at tt and 26.88 ps at ss against 52.
   * - F28
     - The model's tests pass a model without its band-scale slope term and with three signs
       swapped.
     - high
     - Test rings whose band scale falls with vctrl, a static offset and unequal pump sides,
       with known answers worked by hand. 78 planted errors (a factor of 2 or a swapped sign in
       each term of the model's equations, the review's 21 and the five it named among them) are
       each applied to a copy of model/ and fail a model test (doc/notes/model-tests.md).
     - tests/test_model_mutations.py.
   * - F29
     - The model's ring table is 70 mV apart at the lock points, so G moves 6 to 8.5 % with
       the interpolation.
     - medium
     - Partly. The injected fit places points 10 mV either side of each lock point; the rows'
       free-running fit keeps its 70 mV table until it gives way to the injected fit (pending).
     - make model-injected; model bench.
   * - F30
     - injected_error and buffer_dcd were printed without their edges and their driver.
     - low
     - The datasheet and README name both: falling edges, against the other periods; a kit
       inverter trimmed to 50 % duty.
     - None; documents only.
