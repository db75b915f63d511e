#!/usr/bin/env python3
"""Divide-by-2 and the /16 prescaler over input frequency, and the divide-by-2 power."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit
from measure import crossings

PRESCALER = Path(__file__).resolve().parent.parent / "spice" / "sia_presc.sp"
FREQS_GHZ = [0.5, 1, 2, 3, 4, 5, 6, 7, 8]
# The ring never runs below about 1.5 GHz, and a prescaler run at 0.5 GHz costs as much as all the rest
PRESC_FREQS_GHZ = FREQS_GHZ[1:]
POWER_GHZ = 4
SETTLE_CYCLES = 4
PRESC_CYCLES = 40
DIV_CYCLES = 16


def edges_between(clock_rises, marks):
    """Clock rising edges in each interval between consecutive marks."""
    return [int(np.sum((clock_rises > a) & (clock_rises <= b))) for a, b in zip(marks[:-1], marks[1:])]


def divides(t, clock, output, level, start, half, cycles):
    """True when every output edge after start lies exactly `half` clock rises after the one before."""
    rises = crossings(t, clock, level, "rise")
    marks = np.sort(np.concatenate([crossings(t, output, level, "rise"),
                                    crossings(t, output, level, "fall")]))
    marks = marks[marks > start]
    if rises[rises > start].size < cycles - 1:
        raise ValueError(f"the input clock has only {rises[rises > start].size} edges")
    counts = edges_between(rises, marks)
    return len(counts) >= 3 and all(c == half for c in counts)


def working_range(freqs, passed):
    """Lowest passing frequency and the highest one reached from it with no failure between."""
    if not any(passed):
        return None
    low = passed.index(True)
    high = low
    while high + 1 < len(passed) and passed[high + 1]:
        high += 1
    return freqs[low], freqs[high]


def deck(corner, kit, freq, name, tstop, prescaler):
    period = 1 / freq
    edge = 20e-12
    if prescaler:
        circuit = """* prescaler into the logic's input
Xpresc clk out vdd 0 sia_presc
Xload 0 vdd out load INVx1_ASAP7_75t_L"""
        probes = "v(clk) v(out)"
    else:
        circuit = """* lone divider on its own supply, loaded like a prescaler stage
Xdiv clk out outb vdiv 0 sia_div2
Xnext out next nextb vdd 0 sia_div2
Xload 0 vdd outb load INVx1_ASAP7_75t_L"""
        probes = "v(clk) v(out) v(outb)"
    return f"""* {'sia_presc' if prescaler else 'sia_div2'} at {freq / 1e9:g} GHz
.include {corner.header}
.include {corner.netlist}
.include {PRESCALER}
.include {kit}
.options method=trap

* supply ramp instead of an operating point, because the TSPC nodes float in one clock phase
Vdd vdd 0 pwl(0 0 200p {{vdd}})
Vdiv vdiv 0 pwl(0 0 200p {{vdd}})

* clock with real edges through a kit buffer
Vclk src 0 pulse(0 {{vdd}} 300p {edge} {edge} {period / 2 - edge} {period})
Xdrv 0 vdd src clk BUFx2_ASAP7_75t_L

{circuit}

.tran 1p {tstop} uic
.control
run
{spicekit.end_marker()}meas tran idiv avg i(Vdiv) from={tstop - 8 * period} to={tstop}
echo "div_current = $&idiv"
wrdata {name}.dat {probes}
.endc
.end
"""


def run_frequency(corner, kit, ghz, prescaler):
    freq = ghz * 1e9
    period = 1 / freq
    cycles = PRESC_CYCLES if prescaler else DIV_CYCLES
    name = f"{'presc' if prescaler else 'div'}_{ghz:g}ghz".replace(".", "p")
    start = 200e-12 + SETTLE_CYCLES * period
    tstop = round((start + cycles * period) * 1e12) * 1e-12
    log = spicekit.run(deck(corner, kit, freq, name, tstop, prescaler), corner.dir, name, tstop=tstop)
    current = spicekit.measures(log).get("div_current")
    if current is None:
        raise spicekit.BenchError(f"{name}: no supply current measured")
    names = ["clk", "out"] if prescaler else ["clk", "out", "outb"]
    wave = spicekit.read_wrdata(corner.dir / f"{name}.dat", names)
    t = wave["time"]
    level = corner.vdd / 2
    if prescaler:
        return divides(t, wave["clk"], wave["out"], level, start, 8, cycles), None
    ok = (divides(t, wave["clk"], wave["out"], level, start, 1, cycles)
          and divides(t, wave["clk"], wave["outb"], level, start, 1, cycles))
    return ok, -current * corner.vdd


def main():
    try:
        corner = spicekit.Corner()
        kit = spicekit.kit_cells(["BUFx2_ASAP7_75t_L", "INVx1_ASAP7_75t_L"], corner.dir / "kit_cells.sp")
        div = {ghz: run_frequency(corner, kit, ghz, False) for ghz in FREQS_GHZ}
        presc = {ghz: run_frequency(corner, kit, ghz, True)[0] for ghz in PRESC_FREQS_GHZ}
    except (spicekit.BenchError, ValueError) as error:
        spicekit.fail(str(error))

    for ghz in FREQS_GHZ:
        state = "untested" if ghz not in presc else "divides" if presc[ghz] else "FAILS"
        print(f"{ghz:g} GHz: divider {'divides' if div[ghz][0] else 'FAILS'} at {div[ghz][1] * 1e6:.2f} uW, "
              f"prescaler {state}", file=sys.stderr)
    presc_range = working_range(PRESC_FREQS_GHZ, [presc[ghz] for ghz in PRESC_FREQS_GHZ])
    div_range = working_range(FREQS_GHZ, [div[ghz][0] for ghz in FREQS_GHZ])
    if presc_range is None or div_range is None:
        spicekit.fail("no tested frequency divides correctly")

    print(f"presc_fmax_ghz = {presc_range[1]:g}")
    print(f"presc_fmin_ghz = {presc_range[0]:g}")
    print(f"div2_fmin_ghz = {div_range[0]:g}")
    print(f"div2_power_uw = {div[POWER_GHZ][1] * 1e6:.3f}")


if __name__ == "__main__":
    main()
