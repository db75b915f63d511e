# PFD bench: wall time

The first pfd bench ran one transient with 57 windows, a fine sweep for the lock window, and saved every node. It had not finished after 18 minutes at tt. Three things made it slow. Without `.save` ngspice kept thousands of parasitic nodes of the kit cells in memory. With the default current tolerance of 1 pA it needed six Newton iterations per step, because the extracted flops carry ohm-sized resistors against attofarad capacitors. And at 1 ps per step every reference cycle costs 2000 steps, however little happens in it.

The bench saves only the five nets it reads, runs with `.options method=trap klu abstol=1e-10`, and finds the window by splitting the bracket that the gain sweep leaves, twice, with four windows each time. The sweep decks skip the operating point (`uic`), ramp vdd from zero in 100 ps and start vctrl at mid-rail with `.ic`, because with KLU the operating point of the kit flops failed at ff. The replica loop settles within 2 ns and the dump buffer within about 3 ns at ff, so the gain sweep waits two reference cycles before its first window.

With the kit flops and the junction areas the bench took 5 min 23 s at tt (`signoff sim`, 1 ps step). The present detector has no kit cell, and the sweep decks run at a 2 ps step. Against a 1 ps step the figures agree to the printed digits for the window and the one-sided pulse, and within 0.5 % for the charge gain, at tt and at ff (same bench with the step halved, schematic). The bench now takes 1.6 to 2.3 min a corner on a shared machine:

| Corner | Wall time | Gain sweep | Window rounds | Pump deck |
|---|---|---|---|---|
| tt | 2 min 8 s | 62 to 80 s | 12 to 18 s each | 6 to 9 s |
| ss | 2 min 18 s | 74 to 83 s | 19 to 22 s each | 6 to 8 s |
| ff | 2 min 0 s | 72 to 74 s | 17 to 19 s each | 6 to 9 s |

The first column is `signoff sim` on the final design; the deck columns are the ranges over the tuning runs of the same bench, which print each deck's time on stderr.
