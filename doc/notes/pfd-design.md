# Phase detector (sia_pfd)

sia_pfd compares the reference rising edge with the ring edge that injection replaced, and only inside the sel window. Each input has its own flop, built from our own devices, and the flop outputs (upq, dnq, low when set) drive the pump's steering pairs through a short gate chain. When both flops are set they clear each other, and when one flop has been set alone for about 110 to 150 ps a timer clears it and keeps both clear until sel falls. A missing edge therefore pumps for a bounded time, and the second edge of a window that the timer has already closed is ignored.

The block holds 75 devices, all our own, and one resistor, with one wire capacitor per net and junction areas from the per-fin rule. The first version used two kit flip-flops (DFFASRHQNx1) and their 2,236 parasitic elements, which made it the most expensive block of the closed loop (see PFD flops of own devices).

## Flops

Each flop is a clock buffer, a precharged node y and an output stage.

- y is armed (high) while the clock is low. Outside the window a clock edge disarms it through a stack gated by selb, so a clock that is already high when sel rises sets nothing.
- The output q falls on the clock edge only through a stack of the clock, sel, en and y. sel sits in that stack and holds q high through a pull-up while sel is low, so the window opens armed, with no gate delay between sel and the first edge that counts. A second device in parallel with the one on sel takes a tap of the hold-delay chain, so a flop still setting when sel falls finishes at full strength (see Detector inputs with ring-like edges).
- cut (high once both flops are set or once the timer has run out) disarms y, and q rises through its pull-up only after y is low. The clear therefore cannot race the next clock edge.

en low keeps q from falling, so nothing sets while the loop is disabled. Both clock buffers are the same, and each loads its input with one inverter of one fin a side.

## Clear, outputs and overlap

rstn is a NOR of both (both flops set) and late (timer out), and cut is its inverse through one weak inverter. cut ends both output pulses, and y and q follow. The overlap at zero error, measured as the narrower of up and dn, is 25.6 ps at ff, 33.8 ps at tt and 44.7 ps at ss (pfd bench `reset_pulse_ps`, schematic). Both sides always pulse, so there is no dead zone: the lines fitted to the charge on each side cross zero 1.9 to 2.8 ps apart in the overlapping direction (`dead_zone_ps` is negative at every corner).

The outputs are ordered for the steering pump as before (see Pump offset from the switch order). upb and dn switch first and up and dnb one stage later, so each pump branch reaches vctrl before its dump switch opens.

## One-sided cut

tm is precharged while sel is low. While either flop is set, a one-fin switch and a 20 kΩ resistor discharge it into the gate of a 24-fin inverter, whose output late pulls rstn low. tm is not recharged inside the window, and its precharge waits for the delayed hold, so late stays high until the hold delay after sel falls. The cut time is mostly the resistor against the inverter's gate, which moves with res_scale rather than with device speed, so it spreads less over corners than a gate chain would. See One-sided pump pulses for the case that needs it.

## Lock window

far is a level that reports, for the last window, whether |t(fb) - t(ref)| exceeded the lock window. The first flop to set raises anyp (a NAND of upq and dnq), which discharges lead through a one-fin stack into the 21-fin gate of the far latch. The discharge stops when rstn falls, and lead is recharged only after both flops are clear. The latch sets far while lead is low and clears it when both rises with lead still high.

| Corner | Window, late side (ps) | Window, early side (ps) |
|---|---|---|
| tt | 22.78 | 22.78 |
| ss | 26.67 | 26.67 |
| ff | 18.33 | 21.67 |

These are the pfd bench's `window_late_ps` and `window_early_ps` (schematic, `signoff sim`). The limit is 16 to 30 ps at every corner. The bench finds each edge to within about 2 to 3 ps, so a figure is the smallest error tried that set far.

## Figures

| Figure | tt | ss | ff |
|---|---|---|---|
| Charge gain (mV/ps) | 0.163 | 0.114 | 0.261 |
| Longest one-sided pulse (ps) | 127.3 | 150.2 | 111.7 |
| Linear to (ps) | 85 | 85 | 85 |
| Offset (ps) | -3.49 | -4.25 | -2.77 |

All from the pfd bench on the schematic. The offset is the error at which the window's net charge is zero. The loop settles there, so it adds to the injected-cycle error.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| ref, fb | in | reference and ring feedback, rising edges compared |
| sel | in | comparison window from sia_ctr, low holds both flops clear |
| en | in | low keeps both flops from setting |
| up, upb | out | ref first (ring late), and its complement |
| dn, dnb | out | fb first (ring early), and its complement |
| far | out | last window's error was outside the lock window |
