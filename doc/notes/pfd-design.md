# Phase detector (sia_pfd)

sia_pfd compares the reference rising edge with the ring edge that injection replaced, and only inside the sel window. Two kit flip-flops (DFFASRHQNx1) are clocked by ref and fb with D = sel·en. Both are held in reset while sel or en is low, so a missing edge pumps until sel falls and never longer. When both flops are set, a NOR goes high. Three inverters later it cuts the outputs, which gives an up and dn overlap of about 30 ps at tt, and the same NOR resets the flops.

The outputs are ordered for the steering pump. upb and dn switch first and up and dnb one stage later, so each pump branch is connected to vctrl before its dump switch turns off. The short gap at the end of each pulse, with neither switch on, is the same on both sides and cancels.

## Lock window

far is high for a reference cycle whose error exceeds the lock window. Two more flops of the same kind compare the detector flops' set states. The late flop is clocked when the dn flop sets and samples the up flop's state delayed by two INVxp67. The early flop does the reverse. The window is that delay plus the flop's setup time. Both flops are set to "far" while sel is low, so a window with a missing edge reports far.

The decision is ready about 110 ps after the later edge, which is after sel falls. A DFFHQNx1 therefore captures far about 85 ps after sel falls, through nine INVxp33, and holds it until the next window. The window flops are set again two stages after that capture and released as soon as sel rises.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| ref, fb | in | reference and ring feedback, rising edges compared |
| sel | in | comparison window from sia_ctr |
| en | in | low holds both detector flops reset |
| up, upb | out | ref first (ring late), and its complement |
| dn, dnb | out | fb first (ring early), and its complement |
| far | out | last window's error was outside the lock window |
