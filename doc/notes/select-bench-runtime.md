# Select bench runtime

## What was seen

The first select bench took 13 to 20 minutes a corner: ten park-to-inject runs of about 12 ns and a 31 ns lost-reference run at a 1 ps step, with the ring tuned by many single-ring decks. The new bench adds eight detuned starts, and a first version of it with separate runs for the arrival sweep and the detuned starts came to about 75 ns of simulated time, some 5 core-minutes before any tuning.

## Cause

A deck of the ring, the counter and their drivers holds about 270 transistors, and every one is a BSIM-CMG device evaluated in each Newton iteration, about 2.8 iterations a step. At a 2 ps step that cost about 4.3 core-seconds a simulated nanosecond on this machine, and about 3 at 3 ps. The cost is set by the simulated time and the step, not by the circuit's activity.

## Fix

- Each start from park is also a point of the arrival sweep, so the ten starts (on time, one step plus one count early and late, 150 ps early and late, at N = 6 and 8) cover both, and the lost reference follows the N = 8 start on time.
- A run starts 50 ps before park and inject arrive, with the counter's latches, dynamic nodes and the ring set to the park state, and stops 100 ps after its last window closes. Only the late start one step plus one count off compares a second window.
- The step is 3 ps. The starts on time and late by one step plus one count at N = 6 and tt, rerun at 1.5 ps, read the same error less detuning within 0.1 ps in the first window and 0.5 ps in the second, the same sel timing within 0.1 ps, and a ring period 0.03 % shorter, which the comparison with the run's own period takes out. Larger steps stalled the solver at ff until the kit cells got junction areas (see Solver stalls at ff).
- The band and vctrl come from two decks of up to 16 free-running rings each, 1.25 to 2 ns long, and the counter's own load on the ring is taken from the start on time at each ratio, which measures the ring's period in place.
- The bench saves only ref, fb, sel and pfd_en.

The bench's user time from `/usr/bin/time` around `signoff sim` (the machine was shared with other runs):

| Corner | Core time (s) | Stalled runs rerun |
|---|---|---|
| tt | 199 and 232 | none |
| ss (doubled stage and its bank) | 205 | none |
| ff | 189 and 226 | none |

The second tt and ff runs ran beside each other and other helpers' runs, with the load average near 5 on 8 cores.
