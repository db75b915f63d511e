Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic, and a second
reading of the plan and the specification added cases C1 to C4. The table keeps each finding
that held, what we changed, and the run or test that covers it. A row that says "not built
yet" has a matching entry in ``signoff/pending``.

Figures quoted here come from the schematic (transistors with estimated wire loads) unless a
row says the model. Each names the bench that made it.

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
     - Centre G at 0.156 and leave -19 % and +24 % for everything but R and C. The pump
       current is mirrored from the starving current, so G follows 1/(R C).
     - ``measure.bandwidth_hz`` unit test (G = 0.0956 gives 8.0 MHz, 0.2677 gives 25.0 MHz).
       The loop bench prints G from the decay of the phase error at each corner. The model
       rows at both compliance ends are not built yet.
   * - R2
     - A search that ends on code 0 or 63 counts at mid-rail and can set cal_fail although the
       band reaches the target at the compliance end.
     - high
     - Bands sized so code 0 sits at least one count above 4.0 GHz and code 63 one count below
       3.0 GHz at mid-rail at every corner.
     - Line bench ``mid_code0_ghz`` and ``mid_code63_ghz`` as project rows. The logic-bench
       cases are not built yet.
   * - R3
     - A band plan made at tt alone puts the lowest band above 3.0 GHz at ff.
     - high
     - Plan derived from one stage and its bank at ss and ff first (see
       ``doc/notes/line-band-plan.md``).
     - Line bench at tt, ss and ff.
   * - R4
     - The fine range of one band is smaller than one step plus one count, so a search that
       ends one off never locks.
     - high
     - Fine range of at least two steps plus two counts. Always-on devices beside the starving
       head and foot keep the range near 11 % without starving the ring hard.
     - Line bench ``fine_steps``. The logic-bench case is not built yet.
   * - R5
     - A 10 ps lock window is narrower than the ripple error, so far is high most cycles.
     - high
     - Window of about 20 ps (16 to 30 ps over corners), far held for a whole reference cycle.
     - PFD bench ``window_ps`` at each corner. The ripple case on the model is not built yet.
   * - R6
     - Logic outputs that change just after a reference edge open the PFD inside a window.
     - high
     - The counter retimes park and inject on the reference falling edge and opens the PFD only
       on a sel falling edge.
     - Select bench ``first_error_ps`` and ``count_errors`` from park, N = 6 and 8 (11.7, 30.9
       and 11.8 ps at tt, ss and ff, no miscounted cycle). The loop bench starts from park.
   * - R7
     - sel and selb overlap at the sel rise and pull the mux output low.
     - high
     - selb comes straight from the counter's stage and sel is its inverse.
     - Mux bench ``least_level_frac`` (0.938, 0.936 and 0.949 of vdd at tt, ss and ff).
   * - R8
     - The mux's ref and fb paths see different inner-node charge.
     - medium
     - Two OAI22 halves with opposite stacking. Skews are budgeted as a worst-case sum.
     - Mux bench ``ref_fb_skew_ps``, loop bench ``injected_error_ps``. The skew is 5.8 to 7.8 ps,
       still open: the reference reaches the mux with far sharper edges than fb.
   * - R9
     - A lost reference stops the ring and freezes lock.
     - high
     - A starved fallback delay in the counter retires sel without a reference edge, and the
       PFD is reset when sel falls. The watchdog is logic.
     - Select bench ``lost_ref_edges`` (30, 27 and 33 ring edges in the 10 ns after the reference
       stops). The logic-bench case is not built yet.
   * - R10
     - A 100 ns loop run is too short to print lock_ns at the bandwidth floor.
     - high
     - Runs of 200 ns at a 1 ps step.
     - Loop bench at tt, ss and ff. The simulator's rate is recorded in ``doc/cpu.md``.
   * - R11
     - CI holds far more loop-run equivalents than one run.
     - medium
     - Benches use parasitic-free kit drivers and KLU, and the loop's presets come from short
       runs of the line alone.
     - Wall times recorded in ``doc/cpu.md``.
   * - R12
     - A model-agreement metric normalised to its peak is blind to the loop gain.
     - medium
     - Compare peak and 30-cycle sum.
     - Not built yet (model).
   * - R13
     - Buffer duty-cycle budget had no margin.
     - low
     - dcd_pct in points of duty, worst of 20 seeds.
     - Buffer bench at tt, ss and ff over 20 seeds.
   * - C1
     - The lock window (16 ps at ff) is smaller than ripple, pump offset and 5 sigma of random
       jitter together (about 26 ps), so a healthy loop can report cal_fail.
     - high
     - Set the window from the full sum at each corner, or judge lock on a filtered early/late
       average.
     - Not built yet (logic and model).
   * - C2
     - Injected-cycle error is judged on matched devices, although pump mismatch alone can
       take 3.5 ps at one sigma.
     - high
     - Fixed-seed mismatch runs of the mux, detector and pump benches, with the worst combined
       offset added to the injected-cycle error.
     - Not built yet.
   * - C3
     - A band search can leave one step plus one count (about 82 ps at ss), more than the 56 ps
       the select windows were sized for. A slow ring then loses an edge at the first
       injection.
     - high
     - Retire sel after the later of the reference and fb edges.
     - Start-error sweep on the select counter at tt and N = 8: clean from -272 ps (ring early)
       to +66 ps (ring late), broken at +83 ps. Still open.
   * - C4
     - After the reference stops and returns, lock can be declared again with the pump off.
     - high
     - Latch the watchdog event, set lock_lost and irq when clk returns, restart under
       auto_relock, and hold the lock counter in reset while cp_en is low.
     - Not built yet (logic).
