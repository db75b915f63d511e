"""Ring edges under 5 mVpp of 100 MHz ripple on the blocks' supply, injected at N = 6, 7 and 8, vctrl held."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edge_jitter  # noqa: E402
import injection  # noqa: E402
import measure  # noqa: E402
import spicekit  # noqa: E402

T_REF = injection.T_REF
RATIOS = (6, 7, 8)
ARRIVAL = 0.9e-9

RIPPLE_PP = 5e-3
RIPPLE_HZ = 100e6
# one ripple period: ripple and reference are locked, so a second period repeats the first
# (the CI run of 0ff49e3 read within 0.05 ps of its 20 ns figure over its first 10 ns)
RIPPLE_SPAN = 10e-9

# The blocks draw their supply from the package plane, where the ripple is, through a few
# micro-bumps and the on-die grid, and hold it up with the decap placed around the IP (about
# 5000 um2 of MOS decap). The 1.6 GHz resonance this leaves is damped to Q = 4 and lies far
# above the ripple, so the pins see about the ripple of the plane.
R_SUPPLY = 0.5
L_SUPPLY = 0.2e-9
C_DECAP = 50e-12

# vctrl from its source through 10 kOhm onto the loop filter's own capacitor. At 100 MHz the
# V-I's coupling into vctrl sees 0.7 of the loop's impedance there, and the start-up kick on
# vctrl settles in 1.6 ns (2 ns at ss). Behind the 25 kOhm preset impedance and 100 fF it took
# 3.3 ns at ss and left the cycles 0.14 ps apart after three settling cycles.
HOLD = ["Rhold vc vctrl {10k*res_scale}", "Cloop vctrl 0 {155f*cap_scale}"]

# Injected cycles from the first injection until the ring repeats, then the cycles compared
# with each other to show that it does.
SETTLE_CYCLES = 3
BASE_CYCLES = 2
# The unrippled run is periodic in the reference period after settling (the bench checks it
# to PERIODIC), so the cycles before the ripple starts stand for the same run without ripple.
# The stack nodes of the counter and the mux settle within three cycles. The floating switch
# nodes of the banks' open bits settle slowest, by a factor of about 0.6 a cycle at ss, and
# from 0 V they still moved the edges 0.18 ps between the fourth and fifth cycles there (N = 8).
PERIODIC = 0.1e-12

# The banks' switch nodes, and the V-I with them, start where a short run of the V-I and two
# banks on square waves at the ratio's periods leaves them, which saves three settling cycles.
SEED_CYCLES = 10
SEED_STEP = 10e-12
# banks on the ring's own nodes, and on the reference's way to the mux
SWINGS = {"sia_line": "ring", "sia_refline": "reference"}

# The ripple is locked to the reference (five reference cycles a period), so a run samples the
# error that a cycle builds up at five ripple phases only. Starting the sine at an injection
# puts those phases 18 degrees either side of its crests, the largest peak-to-peak that a
# locked ripple can give (0.95 of crest to crest); a start half a nanosecond later would give 0.90.

PROBES = ("fb", "vdd", "vctrl")
# A 6 ps step read 1.1 ps below a 3 ps run. At 1.5 ps the three ratios read 0.04, 0.02 and 0.27 ps
# above their 3 ps figures (tt).
STEP = 3e-12
# Newton tolerances of the ripple and seed runs. Against the defaults they took 5 % fewer iterations
# and moved the figures by 0.01 to 0.04 ps (tt). A solver retry still tightens them.
SOLVER = "reltol=5e-3 vntol=1e-5"
# Bands timed at mid-rail to find each ratio's band. Band 63 is left out because the period is close
# to linear in the code (126, 201 and 276 ps at bands 0, 21 and 42 at ff), and the line through bands
# 21 and 42 reaches the bands above 42 that ff needs for N = 6 and 7.
SWEEP_CODES = (0, 21, 42)


class Rig(injection.Rig):
    """The injection rig with the ripple bench's own Newton tolerances ahead of any retry's."""

    def _head(self, title, options=""):
        return super()._head(title, f"{SOLVER} {options}".strip())


def supply_lines(start, ripple=True):
    source = f"sin({{vdd}} {RIPPLE_PP / 2:g} {RIPPLE_HZ:g} {start:.6g})" if ripple else "{vdd}"
    return [
        f"* supply: {RIPPLE_PP * 1e3 if ripple else 0:g} mVpp at {RIPPLE_HZ / 1e6:g} MHz on the package plane "
        f"from {start * 1e9:.4f} ns",
        f"Vdd plane 0 {source}",
        "* bumps and grid, on-die decap at the blocks' pins",
        f"Rsupply plane grid {{{R_SUPPLY:g}*res_scale}}",
        f"Lsupply grid vdd {L_SUPPLY:g}",
        f"Cdecap vdd 0 {{{C_DECAP:g}*cap_scale}} ic={{vdd}}",
    ]


def subckt_nodes(netlist, name):
    """(ports, internal nodes) of a subcircuit in a netlist file."""
    ports, nodes, inside = None, [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and words[0][0].upper() in "NRCL":
            count = 4 if words[0][0].upper() == "N" else 2
            nodes += [w for w in words[1:1 + count] if w not in nodes]
    if ports is None:
        raise spicekit.BenchError(f"no subcircuit {name} in {netlist}")
    return ports, [n for n in nodes if n not in ports and n != "0"]


def banks(deck, library):
    """{bank instance: (node it loads, swing)} for the banks inside the deck's sia_line and
    sia_refline, with hierarchical names as ngspice gives them."""
    subckts, current = {}, None
    for line in Path(library).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current and words[0][0].upper() == "X":
            subckts[current][1].append(words)
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X" or words[-1] not in SWINGS:
            continue
        outer = words[0].lower()
        ports, inner = subckts[words[-1]]
        nets = dict(zip(ports, words[1:-1]))
        for call in inner:
            if call[-1] == "sia_bank":
                node = call[1]
                found[f"{outer}.{call[0].lower()}"] = (nets.get(node, f"{outer}.{node}"), SWINGS[words[-1]])
    if sorted({swing for _, swing in found.values()}) != sorted(SWINGS.values()):
        raise spicekit.BenchError("the ripple deck's ring or reference path holds no bank")
    return found


def initial_levels(deck):
    """Node voltages of a deck's .ic lines."""
    levels = {}
    for line in deck.splitlines():
        if line.lower().startswith(".ic"):
            levels.update((node, float(v)) for node, v in re.findall(r"v\(([^)]+)\)=(\S+)", line))
    return levels


def seeds(rig, name, code, vctrl, ratio, deck):
    """Starting voltages of the V-I and the banks' switch nodes for a ripple run.

    The V-I runs at the ratio's vctrl, and two banks at its band are driven by square waves, one
    at the ring period and one at the reference period, for SEED_CYCLES reference cycles. The V-I
    starts where the run ends, and a switch node at the level its bank reaches on the plateau
    where its own node is parked."""
    _, vi_nodes = subckt_nodes(rig.cells, "sia_vi")
    _, bank_nodes = subckt_nodes(rig.cells, "sia_bank")
    vi = ["vbp", "vbn", "icp"] + [f"xvi.{n}" for n in vi_nodes]
    probes = vi + [f"{bank}.{n}" for bank in ("xring", "xrefbank") for n in bank_nodes]
    ring = T_REF / ratio
    edge = ring / 4
    stop = SEED_CYCLES * T_REF
    bank_bits = " ".join(injection.bits(code))
    lines = rig._head(f"Siatick {name}, {rig.corner.name}, V-I and banks for N = {ratio}, band {code}, "
                      f"vctrl {vctrl:.4f} V")
    lines += [
        "",
        "* vctrl held as in the ripple run",
        f"Vc vc 0 {vctrl:.6f}",
        *HOLD,
        "",
        "* V-I with the pump's mirror diode",
        "Xvi vctrl hi vbp vbn icp vdd 0 sia_vi",
        "Nicp icp icp vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}",
        "",
        "* banks on a ring node's and a reference node's swing, edges a quarter of a ring period",
        f"Vring ring 0 pulse(0 {{vdd}} 0 {edge:.4g} {edge:.4g} {ring / 2 - edge:.4g} {ring:.6g})",
        f"Xring ring {bank_bits} 0 sia_bank",
        f"Vrefbank refbank 0 pulse(0 {{vdd}} 0 {edge:.4g} {edge:.4g} {T_REF / 2 - edge:.4g} {T_REF:.6g})",
        f"Xrefbank refbank {bank_bits} 0 sia_bank",
        "",
        f".ic v(vctrl)={vctrl:.6f}",
    ]
    lines += rig._tran(stop, probes, name, SEED_STEP)
    spicekit.run("\n".join(lines), rig.corner.dir, name, tstop=stop)
    wave = spicekit.read_wrdata(rig.corner.dir / f"{name}.dat", probes)

    # mid-plateau times in the last period of each square wave, high and low
    plateaus = {}
    for bank, period in (("xring", ring), ("xrefbank", T_REF)):
        start = stop - period
        plateaus[bank] = {1: start + (edge + period / 2) / 2, 0: start + period / 2 + (edge + period / 2) / 2}
    parked = initial_levels(deck)
    levels = {node: float(wave[node][-1]) for node in vi}
    for bank, (node, swing) in banks(deck, injection.ROOT / "spice" / "sia_line.sp").items():
        if node not in parked:
            raise spicekit.BenchError(f"{node} has no starting level in the ripple deck")
        source = "xring" if swing == "ring" else "xrefbank"
        when = plateaus[source][int(parked[node] > 0.5 * rig.vdd)]
        for n in bank_nodes:
            levels[f"{bank}.{n}"] = float(np.interp(when, wave["time"], wave[f"{source}.{n}"]))
    return levels


def retry(rig, name):
    """The solver retry that a run ended on, 0 for none."""
    done = [int(path.stem.rsplit("_retry", 1)[1]) for path in rig.corner.dir.glob(f"{name}_retry*.dat")]
    return max(done, default=0)


def ratio_run(rig, tuning, ratio, home):
    """Edge differences of one ratio's run, with the pin's ripple."""
    vdd = rig.vdd
    code, vctrl = tuning.setting(T_REF / ratio, tuning.slope(home))

    plan = injection.schedule(ARRIVAL, 1, lead=rig.lead)
    first = plan["first"]
    ripple_start = first + (SETTLE_CYCLES + BASE_CYCLES) * T_REF
    cycles = int(round(RIPPLE_SPAN / T_REF))
    windows = SETTLE_CYCLES + BASE_CYCLES + cycles
    deck = rig.injection_deck("parked", code, vctrl, ratio, ARRIVAL, windows, hold=HOLD)[0]
    start = seeds(rig, f"seed_n{ratio}", code, vctrl, ratio, deck)

    # the run goes on past the fb edge after the span's last injection
    def run(name, ripple):
        wave, plan = rig.inject(name, code, vctrl, ratio, ARRIVAL, windows, probes=PROBES, late=0.3e-9,
                                supply=supply_lines(ripple_start, ripple), hold=HOLD, initial=start)
        if abs(plan["first"] - first) > 1e-15:
            raise spicekit.BenchError("the first injection moved between the plan and the run")
        return wave

    wave = run(f"ripple_n{ratio}", True)

    t = wave["time"]
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")

    # cycles cut half a ring period ahead of each injection, away from every edge
    offset = T_REF / ratio / 2
    base = first + SETTLE_CYCLES * T_REF - offset
    spread = edge_jitter.periodicity(fb, base, T_REF, BASE_CYCLES)
    settling = []
    for k in range(SETTLE_CYCLES + BASE_CYCLES - 1):
        try:
            settling.append(f"{edge_jitter.periodicity(fb, first + k * T_REF - offset, T_REF, 2) * 1e15:.1f}")
        except ValueError:
            settling.append("unequal")
    print(f"# N = {ratio}: each unrippled cycle against the one before, from the first injection (fs): "
          + ", ".join(settling), file=sys.stderr)
    shape = edge_jitter.cycle(fb, base + (BASE_CYCLES - 1) * T_REF, T_REF)
    if shape.size != ratio:
        raise spicekit.BenchError(f"N = {ratio}: {shape.size} fb edges in a reference cycle")
    if spread <= PERIODIC:
        reference = edge_jitter.repeat(shape, base + (BASE_CYCLES - 1) * T_REF, T_REF, cycles + 3)
    else:
        # still settling, so the same run without ripple is simulated in full
        print(f"# N = {ratio}: the unrippled cycles differ by {spread * 1e12:.3f} ps, so the edges are "
              f"compared with a second run without ripple", file=sys.stderr)
        quiet_wave = run(f"quiet_n{ratio}", False)
        # a solver retry runs at a finer step, and the two runs must share theirs
        if retry(rig, f"ripple_n{ratio}") != retry(rig, f"quiet_n{ratio}"):
            raise spicekit.BenchError(f"N = {ratio}: the runs with and without ripple ended at different steps")
        reference = measure.crossings(quiet_wave["time"], quiet_wave["fb"], vdd / 2, "rise")
    # the span ends past the last injection, so it holds the edge that closes the last cycle
    diff = edge_jitter.differences(fb, reference, ripple_start, ripple_start + RIPPLE_SPAN + offset)

    quiet = (t >= base) & (t < ripple_start)
    rippled = (t >= ripple_start) & (t <= ripple_start + RIPPLE_SPAN)
    pin = {
        "pp": np.ptp(wave["vdd"][rippled]),
        "tone": edge_jitter.tone_pp(t, wave["vdd"], ripple_start, ripple_start + RIPPLE_SPAN, RIPPLE_HZ),
        "quiet": np.ptp(wave["vdd"][quiet]),
        "vctrl": np.ptp(wave["vctrl"][rippled]),
    }
    print(f"# N = {ratio}: band {code}, vctrl {vctrl:.4f} V, {diff.size} fb edges compared, "
          f"unrippled cycles repeat within {spread * 1e15:.1f} fs", file=sys.stderr)
    return diff, pin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=float, default=STEP, help="largest time step of the ripple runs, s")
    args = parser.parse_args(argv)

    corner = spicekit.Corner()
    tuning = injection.Tuning(injection.Rig(corner))
    rig = Rig(corner, step=args.step)

    # band and vctrl for each ratio's ring period, the rings run in as few batches as they can
    tuning.measure([(c, tuning.mid) for c in SWEEP_CODES], rig.sweep_stop, slow_ok=True)
    homes = {n: tuning.code_for(T_REF / n) for n in RATIOS}
    upper = round(tuning.mid + 0.1 * rig.vdd, 6)
    tuning.measure([(h, v) for h in homes.values() for v in (tuning.mid, upper)])

    figures = {}
    for ratio in RATIOS:
        diff, pin = ratio_run(rig, tuning, ratio, homes[ratio])
        figures[ratio] = edge_jitter.peak_to_peak(diff) * 1e12
        print(f"# N = {ratio}: jitter {figures[ratio]:.3f} ps pp, edges from {diff.min() * 1e12:+.3f} to "
              f"{diff.max() * 1e12:+.3f} ps", file=sys.stderr)
        print(f"# N = {ratio}: ripple at the blocks' vdd pin {pin['tone'] * 1e3:.3f} mVpp at 100 MHz, "
              f"{pin['pp'] * 1e3:.3f} mVpp in all ({pin['quiet'] * 1e3:.3f} mVpp before the ripple), "
              f"vctrl moves {pin['vctrl'] * 1e3:.3f} mVpp")
    ratio, value = edge_jitter.worst(figures)
    print(f"# worst ratio N = {ratio}")
    return value


if __name__ == "__main__":
    try:
        value = main()
    except (spicekit.BenchError, ValueError, OSError) as error:
        spicekit.fail(str(error))
    print(f"jitter_pp_ps = {value:.3f}")
