#!/usr/bin/env python3
"""Output buffer duty-cycle distortion and skew over fixed-seed threshold mismatch."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit
from measure import crossings
from mismatch import netlist as cells_netlist

CELL = "sia_buf"
SEEDS = range(1, 21)
FREQ = 4e9
LOAD = 20e-15
# Load on the kit driver per corner, so that the buffer's input edges match the ring's fb node at
# 4 GHz (line bench at the 4 GHz band, 20% to 80%: 32/29 ps at tt, 31/28 at ss, 33/30 at ff).
# The locked ring's edges barely move over corners while the kit driver's do, so one load
# gave 67 ps rising edges at ss and 30 ps at ff.
RING_NODE_LOAD = {"tt": 6.0e-15, "ss": 3.7e-15, "ff": 9.1e-15}
SETTLE = 1.0e-9
CYCLES = 12


def mismatch_netlist(text, seed, sigma_vt1):
    return cells_netlist(text, seed, sigma_vt1, [CELL])


def duty(t, v, level, start):
    """Mean high share of whole cycles after start, from rising edge to rising edge."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    if rises.size < CYCLES + 1:
        raise ValueError(f"only {rises.size} rising edges after {start:.3g} s")
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inner = falls[(falls > begin) & (falls < end)]
        if inner.size != 1:
            raise ValueError(f"{inner.size} falling edges in the cycle at {begin:.4g} s")
        high += inner[0] - begin
    return high / (rises[-1] - rises[0])


def delays(t, vin, vout, level, start):
    """Mean input-to-output delay of rising and of falling edges after start (non-inverting)."""
    result = []
    for edge in ("rise", "fall"):
        launch = crossings(t, vin, level, edge)
        land = crossings(t, vout, level, edge)
        if land.size:
            launch = launch[(launch >= start) & (launch < land[-1])]
        if land.size == 0 or launch.size < CYCLES:
            raise ValueError(f"too few {edge} edges to pair after {start:.3g} s")
        paired = np.array([land[land > x][0] - x for x in launch])
        if paired.max() > 1 / FREQ:
            raise ValueError(f"an output {edge} edge is missing")
        result.append(float(np.mean(paired)))
    return result


def ring_load(corner):
    if corner.name not in RING_NODE_LOAD:
        raise spicekit.BenchError(f"no ring node load for corner {corner.name}")
    return RING_NODE_LOAD[corner.name]


def deck(corner, cells, kit, name, tstop, width):
    period = 1 / FREQ
    edge = 20e-12
    return f"""* {CELL} duty-cycle bench, {name}
.include {corner.header}
.include {cells}
.include {kit}
.options method=trap

* supply ramp, so the run starts without an operating point
Vdd vdd 0 pwl(0 0 200p {{vdd}})

* clock with real edges, through kit cells like a ring node
Vclk src 0 pulse(0 {{vdd}} 300p {edge} {edge} {width - edge} {period})
Xdrv1 0 vdd src mid BUFx2_ASAP7_75t_L
Xdrv2 0 vdd mid bin INVx1_ASAP7_75t_L
Cring bin 0 {ring_load(corner)}

Xbuf bin bout vdd 0 {CELL}
Cload bout 0 {LOAD}

.tran 0.5p {tstop} uic
.control
run
{spicekit.end_marker()}wrdata {name}.dat v(bin) v(bout)
.endc
.end
"""


def measure_run(corner, netlist_text, kit, seed, width):
    name = "nominal" if seed is None else f"seed{seed}"
    cells = corner.dir / f"{CELL}_{name}.sp"
    cells.write_text(mismatch_netlist(netlist_text, seed, corner.sigma_vt1))
    tstop = round((SETTLE + (CYCLES + 2) / FREQ) * 1e12) * 1e-12
    spicekit.run(deck(corner, cells, kit, name, tstop, width), corner.dir, name, tstop=tstop)
    wave = spicekit.read_wrdata(corner.dir / f"{name}.dat", ["in", "out"])
    level = corner.vdd / 2
    t = wave["time"]
    duty_in = duty(t, wave["in"], level, SETTLE)
    duty_out = duty(t, wave["out"], level, SETTLE)
    rise, fall = delays(t, wave["in"], wave["out"], level, SETTLE)
    return duty_in, abs(duty_out - duty_in) * 100, abs(rise - fall), (rise + fall) / 2


def main():
    try:
        corner = spicekit.Corner()
        netlist_text = corner.netlist.read_text()
        kit = spicekit.kit_cells(["BUFx2_ASAP7_75t_L", "INVx1_ASAP7_75t_L"], corner.dir / "kit_cells.sp")
        # The kit driver is not symmetric, so trim the source pulse until the buffer sees 50%.
        # The driver inverts, so a wider source pulse gives a lower duty at the buffer.
        width = 0.5 / FREQ
        for _ in range(4):
            duty_in, dcd_nominal, skew_nominal, delay = measure_run(corner, netlist_text, kit, None, width)
            if abs(duty_in - 0.5) < 0.002:
                break
            width -= (0.5 - duty_in) / FREQ
        else:
            raise spicekit.BenchError(f"input duty {duty_in * 100:.2f}% after trimming the source")
        seeds = [measure_run(corner, netlist_text, kit, seed, width) for seed in SEEDS]
    except (spicekit.BenchError, ValueError) as error:
        spicekit.fail(str(error))

    print(f"dcd_pct = {max(s[1] for s in seeds):.4f}")
    print(f"dcd_nominal_pct = {dcd_nominal:.4f}")
    print(f"skew_ps = {max([skew_nominal] + [s[2] for s in seeds]) * 1e12:.3f}")
    print(f"delay_ps = {delay * 1e12:.3f}")


if __name__ == "__main__":
    main()
