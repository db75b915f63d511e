# PFD bench: wall time

The first pfd bench ran one transient with 57 windows, a fine sweep for the lock window, and saved every node. It had not finished after 18 minutes at tt. Three things made it slow. Without `.save` ngspice kept thousands of parasitic nodes of the kit cells in memory. With the default current tolerance of 1 pA it needed six Newton iterations per step, because the extracted flops carry ohm-sized resistors against attofarad capacitors. And at 1 ps per step every reference cycle costs 2000 steps, however little happens in it.

The bench now saves only the five nets it reads, runs with `.options method=trap klu abstol=1e-10` (2.2 iterations per step), and finds the window by splitting the bracket that the 11-point gain sweep leaves, twice, with four windows each time. The operating point was the next problem. With KLU, gmin stepping printed singular-matrix warnings at tt and ss, which the bench library treats as a failed run, and at ff even source stepping failed. The sweep decks therefore skip the operating point (`uic`), ramp vdd from zero in 100 ps and start vctrl at mid-rail with `.ic`. The replica loop settles within 2 ns and the dump buffer within about 3 ns at ff, so the gain sweep waits two reference cycles before its first window.

The kit cells inside sia_pfd still set the pace. The first detector used six flops and 25 small kit gates (248 devices, 7,545 parasitic elements), and the bench took 533 s at tt. The present one keeps only the two detector flops (66 devices, 2,236 parasitic elements) and builds the rest from 41 own devices with one wire capacitor per net. The bench now takes 208 s at tt and 203 s at ss, run side by side, and 223 s at ff alone (signoff sim).
