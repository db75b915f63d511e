# Line bench: wall time

The line bench runs 192 free-running transients (64 codes at three control voltages) and each must hold at least 8 periods at a step of 1 ps. At tt on the schematic the first full run (`signoff sim signoff/siatick.toml line --corner tt`) needed about 12 minutes for the 0.3 vdd deck alone, so a corner takes over 30 minutes instead of the 10 we aimed for. The slow codes dominate, because a 1 GHz band needs 10,000 steps per run.

About a third of the time comes from the kit inverter that holds sel low. With that driver in place ngspice needs three Newton iterations per step instead of two. A 1 fF load on sel, tighter or looser tolerances and other kit inverters (INVx2, INVx3, INVxp67, BUFx2) did not help, and BUFx2 made it three times worse. The ss corner, where every band is slowest, is expected to pass the bench's 40-minute limit.
