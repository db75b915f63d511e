# Phase detector (sia_pfd)

sia_pfd compares the reference rising edge with the ring edge that injection replaced, and only inside the sel window. Two kit flip-flops (DFFASRHQNx1) are clocked by ref and fb with D tied to en, so nothing sets while the loop is disabled. Their RESETN pins share one net, rstn, which is low while sel is low or once both flops are set. A missing edge therefore pumps until sel falls and never longer.

Everything else is built from our own 20 nm devices. The block holds 107 devices: 66 inside the two kit flops and 41 of our own. The flops still carry their extracted parasitics, which is where most of the simulation time goes.

## Reset and outputs

A NOR of the two QN outputs (both) pulls rstn low. The flop's reset-to-QN path is too slow to end the pulses (see PFD reset pulse too long), so the outputs are cut one inverter after rstn instead. The overlap at zero error, measured as the narrower of up and dn, is 22.7 ps at ff, 29.8 ps at tt and 37.3 ps at ss (pfd bench reset_pulse_ps, schematic, signoff sim).

The outputs are ordered for the steering pump. upb and dn switch first and up and dnb one stage later, so each pump branch is connected to vctrl before its dump switch opens. upb comes from a NOR of upq and cut followed by an inverter, dn from the same NOR on dnq. Each pulse runs from its own flop edge to cut, so the extra inverter on the up side shifts both ends of the up pulse and cancels in the width.

## Lock window

far is a level that reports, for the last window, whether |t(fb) - t(ref)| exceeded the lock window. It changes at most once per window, at the moment of the decision, and holds for the rest of the reference cycle.

The first flop to set raises anyp (a NAND of the two QN outputs), which starts discharging the node lead through a stack of two one-fin devices. Lead carries the 21-fin gate of the far latch as its load. The latch is a small OAI gate with an inverter in its feedback:

- lead low sets far, whatever else happens in the window
- both high with lead still high clears far, because the second edge came in time
- otherwise far holds

The window is the time lead takes to fall to the latch's threshold, less the both gate's delay. The second device of the stack is gated by rstn, so the discharge stops once both flops are set. Lead is recharged only after both flops are clear again. Because both falls as soon as one flop releases, and anyp only after both have, both is always low again before lead rises, so the reset never clears a far decision. A window with only one edge lets lead fall and reports far. A window with no edge at all leaves far as it was.

A charge-time delay of own devices loaded by gate capacitance tracks the corners better than a gate chain (about 1.3 from ff to ss against 1.7 for a chain), and it has no setup time. The latch's PMOS on lead has 4 fins to lift its threshold above the slow tail of the discharge, which otherwise stretches the window at ss.

| Corner | Window, late side (ps) | Window, early side (ps) |
|---|---|---|
| tt | 22.78 | 22.78 |
| ss | 26.67 | 26.67 |
| ff | 19.44 | 19.44 |

These are the pfd bench's window_late_ps and window_early_ps (schematic, signoff sim). The limit is 16 to 30 ps at every corner. The window depends by 2 to 4 ps on whether the previous window was far (see Lock window spreads too far over corners).

## Ports

| Port | Dir | Meaning |
|---|---|---|
| ref, fb | in | reference and ring feedback, rising edges compared |
| sel | in | comparison window from sia_ctr, low holds both flops reset |
| en | in | low keeps both flops from setting |
| up, upb | out | ref first (ring late), and its complement |
| dn, dnb | out | fb first (ring early), and its complement |
| far | out | last window's error was outside the lock window |
