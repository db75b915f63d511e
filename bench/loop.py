"""Closed loop on transistors with the control logic co-simulated: presets from short ring runs, then a settling run."""

import argparse
import copy
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402
import mismatch_table  # noqa: E402
import mux as mux_bench  # noqa: E402
import pfd as pfd_bench  # noqa: E402
import spicekit  # noqa: E402
from model import sources as model_sources  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 500e6
T_REF = 1 / F_REF
START_ERROR = 10 / 360 * T_REF
START_TOLERANCE = 0.10
# Park is released after the V-I has settled (2.2 ns at ss, injection.VI_SETTLE) and after the
# reference's first falling edge, which the counter needs to take park at all: a release at
# 1.7 ns, before that edge at 2 ns, left the counter unparked (probe at tt).
RELEASE = 2.5e-9
REF_START = 1e-9
PROBE_MARGIN = 0.6e-9
PROBES_MAX = 4
PROBE_TOLERANCE = 0.05
# the lock point is sought closer: the step run's baseline starts from it
LOCK_TOLERANCE = 1.5e-12
# The step and missing-edge runs start at the loop's own lock point, so a few cycles after the
# first injection are enough before the event. The step's baseline is fitted to vctrl after every
# window before it.
STEP_AFTER = 12
PRE_STEP = STEP_AFTER - 1
STEP_CYCLES = 30
STEP_SETTLED = 0.1
# vctrl steps under this share of the step's peak are the simulator's noise on a locked level;
# the slow drift of a loop still settling (0.05 mV a cycle at tt) stays above it
BASELINE_FLOOR = 0.002
BASELINE_LEAST = 8
# The loop can still drift slowly at the step (0.25 mV over 30 cycles at ff, in a twin run without
# the step), which the cycles before the step alone do not show. The run goes on STEP_TAIL cycles
# past the compared ones, and the baseline also passes through the last TAIL_FIT of them, where the
# excursion has died out (about 1 % of the peak at ss, G = 0.13). The excursion left there must
# stay within TAIL_SHARE of its peak.
STEP_TAIL = 8
TAIL_FIT = 5
TAIL_SHARE = 0.02
# Windows followed after the missing edge. A recovery not seen to hold for RECOVERY_HOLD windows
# by then counts as none, which is stricter than the dropout_recovery row's 30 cycles (8 and 9
# were measured).
DROP_CYCLES = 16
RECOVERY_HOLD = 4
# The loop run stops to look every PAUSE_CYCLES reference cycles, and every DROP_PAUSE after the
# missing edge. Its first window must have closed by the stop in cycle INJECT_BY, and lock must
# hold within LOCK_CYCLES of the first injection: the lock rows' 150 ns are 75 cycles, and 20 held
# cycles follow the lock point.
PAUSE_CYCLES = 5
DROP_PAUSE = 2
INJECT_BY = 15
LOCK_CYCLES = 95
LOCK_WINDOW = 16e-12
STEP = 4e-12
RETRY_FACTOR = 0.9
OPTIONS = ".options method=trap reltol=1e-3 abstol=1e-10 klu"
# Floating switch nodes of the banks' off bits. Under uic they would start at 0 V and then sink
# for tens of ns through the off switch, which moves the ring's period and vctrl slowly. Two short
# runs of the line find the level, at the ring node's low, at which each node holds.
FLOATING_TRIALS = (-0.02, -0.08)
FLOATING_RUN = 6e-9
FLOATING_SETTLE = 1.5e-9
FLOATING_RANGE = (-0.25, 0.05)
BANKS = ["xline.xbank1", "xline.xbank2", "xline.xbank3", "xline.xbank4",
         "xrefline.xbank1", "xrefline.xbank2"]
KIT = ["BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L"]
LOADS = ["INVx1_ASAP7_75t_L"]
ASSEMBLIES = ["sia_line.sp", "sia_presc.sp", "sia_core.sp"]
# The reference is read where the mux, counter and detector take it, after its two ring stages
SAVED = ["xcore.ref_shaped", "xcore.fb", "xcore.sel", "inject", "vctrl", "clk_out", "far", "lock"]
# controls at the core's inputs and after its retiming, park and inject inside the counter
RETIMED = {"park": "xcore.xctr.hold", "inject": "xcore.xctr.injr", "cp_en": "xcore.cp_en_sync",
           "preset": "xcore.preset_sync", "r0": "xcore.r0_sync", "r1": "xcore.r1_sync",
           **{f"b{i}": f"xcore.b{i}_sync" for i in range(6)}}
SYNC_CLOSE = "xcore.xsync.ref_d"
LOOP_SAVED = SAVED + [n for n in RETIMED if n not in SAVED] + list(RETIMED.values()) + ["clk", "ref", SYNC_CLOSE]
LAUNCH_WINDOW = T_REF / 4
WRAPPER = ROOT / "bench" / "sia_ctrl_loop.v"
RTL = ROOT / "rtl" / "sia_ctrl.sv"
# worst mismatch seeds of the mux and of the detector with the pump, per corner (make mismatch)
SEED_TABLE = ROOT / "bench" / "mismatch_seeds.toml"
MUX_CELLS = ["sia_mux"]
DETECTOR_CELLS = ["sia_pfd", "sia_cp"]

# logic outputs, top bit first as d_cosim orders a vector
LOGIC_OUT = ["b5", "b4", "b3", "b2", "b1", "b0", "r1", "r0",
             "park", "inject", "cp_en", "preset", "bias_en", "lock", "irq"]
CORE_INPUTS = LOGIC_OUT[:-2]


def buffered(net, level=None, kind="BUFx2_ASAP7_75t_L"):
    """A bench or logic level reaching the core through a kit buffer."""
    lines = [f"X{net}buf 0 vaid {net}_src {net} {kind}"]
    if level is not None:
        lines.insert(0, f"V{net} {net}_src 0 {{{level}*vdd}}")
    return "\n".join(lines)


def floating_ic(code, levels, prefix="xcore."):
    """.ic of every off bit's switch node in the core's six banks, at its level for the ring node's low."""
    nodes = [f"v({prefix}{bank}.x{bit})={levels[bit]:.5f}" for bank in BANKS
             for bit in range(6) if not code >> bit & 1]
    return ".ic " + " ".join(nodes) if nodes else ""


def floating_drift(t, node, x, settle=FLOATING_SETTLE):
    """Drift of a switch node's level at each low of its ring node, in V/s."""
    t, node, x = np.asarray(t, float), np.asarray(node, float), np.asarray(x, float)
    if t.ndim != 1 or t.shape != node.shape or t.shape != x.shape or t.size < 3:
        raise ValueError("times and levels must be equal sequences")
    level = 0.5 * (node.max() + node.min())
    rises = measure.crossings(t, node, level, "rise")
    rises = rises[rises > settle]
    if rises.size < 4:
        raise ValueError(f"{rises.size} ring cycles after {settle * 1e9:.1f} ns, 4 needed")
    lows = [x[(t >= a) & (t < b)].min() for a, b in zip(rises[:-1], rises[1:])]
    return float(np.polyfit(rises[:-1], lows, 1)[0])


def floating_levels(corner, kit, code, vctrl, workdir, step=STEP):
    """Level of each off bit's switch node at which it holds, by secant on two short line runs."""
    off = [bit for bit in range(6) if not code >> bit & 1]
    levels = {bit: 0.0 for bit in range(6)}
    if not off:
        return levels
    static = {"en": 1, "sel": 0, "selb": 1, "ref": 0, **{f"b{i}": (code >> i) & 1 for i in range(6)}}
    watched = [f"xline.xbank1.x{bit}" for bit in off]
    drifts = []

    def deck(name, trial, run_step):
        return "\n".join([
            f"* Siatick bank switch nodes, {corner.name}, band {code}",
            corner.includes().rstrip(),
            f".include {kit}",
            f".include {ROOT / 'spice' / 'sia_line.sp'}",
            OPTIONS,
            "Vdd vdd 0 pwl(0 0 100p {vdd})",
            "Vaid vaid 0 pwl(0 0 100p {vdd})",
            f"Vhold vhold 0 {vctrl:.6f}",
            "Rhold vhold vctrl 1k",
            *[buffered(net, level) for net, level in static.items()],
            "Xline ref sel selb out s1 s2 s3 fb vbp vbn b0 b1 b2 b3 b4 b5 vdd 0 sia_line",
            "Xvi vctrl en vbp vbn icp vdd 0 sia_vi",
            "Npump icp icp vdd vdd pmos_lvt l=40n nfin=3",
            "Xload1 0 vaid s1 load1 INVx1_ASAP7_75t_L",
            "Xload2 0 vaid s2 load2 INVx1_ASAP7_75t_L",
            "Xload3 0 vaid fb load3 INVx1_ASAP7_75t_L",
            floating_ic(code, {bit: trial for bit in range(6)}, prefix=""),
            f".tran {run_step:.3g} {FLOATING_RUN:.4g} 0 {run_step:.3g} uic",
            ".save v(s1) " + " ".join(f"v({n})" for n in watched),
            ".control",
            "run",
            spicekit.end_marker().rstrip(),
            f"wrdata {name}.dat v(s1) " + " ".join(f"v({n})" for n in watched),
            ".endc",
            ".end", ""])

    for index, trial in enumerate(FLOATING_TRIALS):
        name = f"floating{index + 1}"
        retried(lambda factor=1.0, trial=trial, name=name: spicekit.run(
            deck(name, trial, step * factor), workdir, name, tstop=FLOATING_RUN))
        wave = spicekit.read_wrdata(workdir / f"{name}.dat", ["s1"] + watched)
        drifts.append([floating_drift(wave["time"], wave["s1"], wave[n]) for n in watched])

    (low, high), (d0, d1) = FLOATING_TRIALS, drifts
    for bit, a, b in zip(off, d0, d1):
        if a == b:
            raise spicekit.BenchError(f"bank bit {bit}: the switch node drifts alike from both starts")
        level = low + (high - low) * a / (a - b)
        levels[bit] = min(max(level, FLOATING_RANGE[0]), FLOATING_RANGE[1])
    progress("bank switch nodes: " + ", ".join(f"x{bit} {levels[bit] * 1e3:.1f} mV" for bit in off))
    return levels


def control(net, steps):
    """A bench control through a kit buffer; steps are (time, level) pairs with 15 ps edges."""
    points = []
    for t, level in steps:
        if points:
            points.append(f"{t:.4g} {points[-1].split()[1]}")
            t += 15e-12
        points.append(f"{t:.4g} {{{level}*vdd}}")
    return f"V{net} {net}_src 0 pwl({' '.join(points)})\n" + buffered(net)


def first_injection(release_at):
    """Reference cycle of the first injected edge: park is taken on the falling edge after the
    release and the ring is injected on the rising edge after that."""
    return int(np.ceil((release_at - REF_START - T_REF / 2) / T_REF)) + 1


def bench_controls(code, ratio, pump):
    """Park from power-up, then inject with the pump on or off, all from bench sources."""
    r = ratio - 6
    static = {"r0": r & 1, "r1": r >> 1, "bias_en": 1, "preset": 0,
              **{f"b{i}": (code >> i) & 1 for i in range(6)}}
    lines = ["* bench controls through kit buffers"]
    lines += [buffered(net, level) for net, level in static.items()]
    lines += [control("park", [(0, 1), (RELEASE, 0)]),
              control("inject", [(0, 0), (RELEASE, 1)]),
              control("cp_en", [(0, 0), (RELEASE, int(pump))])]
    lines.append("Rlock lock 0 1k")
    return "\n".join(lines)


def logic_controls(code, ratio, library):
    """sia_ctrl through d_cosim, its outputs reaching the core through kit buffers."""
    r = ratio - 6
    settings = [(code >> i) & 1 for i in reversed(range(6))] + [r >> 1, r & 1]
    level = {1: "d_one", 0: "d_zero"}
    inputs = ["d_clk", "d_rst_n", "d_cnt_clk", "d_far"] + [level[bit] for bit in settings]
    outputs = [f"d_{net}" for net in LOGIC_OUT]
    lines = [
        "* control logic, Verilated, with explicit bridge delays",
        "Vrst rst_n 0 pwl(0 0 1n 0 1.015n {vdd})",
        "Alogic_in [clk rst_n cnt_clk far] [d_clk d_rst_n d_cnt_clk d_far] logic_in",
        ".model logic_in adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1p fall_delay=1p)",
        "Aone d_one logic_one",
        "Azero d_zero logic_zero",
        ".model logic_one d_pullup",
        ".model logic_zero d_pulldown",
        f"Alogic [{' '.join(inputs)}] [{' '.join(outputs)}] sia_ctrl",
        f'.model sia_ctrl d_cosim simulation="{library}" delay=10p',
        f"Alogic_out [{' '.join(outputs)}] [{' '.join(n + '_src' for n in LOGIC_OUT)}] logic_out",
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)",
        "",
        "* logic outputs to the core through kit buffers",
    ]
    lines += [buffered(net) for net in CORE_INPUTS]
    lines += ["Rlock lock_src lock 1k", "Clock lock 0 1f", "Rirq irq_src 0 1meg"]
    return "\n".join(lines)


def reference(stop, shift_from=None, shift=0.0):
    """500 MHz reference with 15 ps edges from 1 ns. Edges at or after `shift_from` come `shift`
    late (a reference phase step). Every run uses this one source, with a step or without."""
    points = ["0 0"]
    cycle = 0
    while REF_START + cycle * T_REF < stop:
        rise = REF_START + cycle * T_REF
        if shift_from is not None and rise >= shift_from:
            rise += shift
        # Write times to 0.01 fs: six digits cut a shifted edge past 100 ns to 1 ps, which
        # the step run's tail showed as a 0.46 ps kick.
        points += [f"{rise:.11g} 0", f"{rise + 15e-12:.11g} {{vdd}}",
                   f"{rise + T_REF / 2:.11g} {{vdd}}", f"{rise + T_REF / 2 + 15e-12:.11g} 0"]
        cycle += 1
    return f"Vref ref_pwl 0 pwl({' '.join(points)})"


def deck(corner, kit, name, controls, stop, extra="", step=STEP, ref=None, control=True, saved=SAVED):
    lines = [
        f"* Siatick {name}, {corner.name}",
        corner.includes().rstrip(),
        f".include {kit}",
        *[f".include {ROOT / 'spice' / a}" for a in ASSEMBLIES],
        OPTIONS,
        "",
        "* supplies ramp from zero: the operating point of the dynamic nodes does not converge",
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        "Vaid vaid 0 pwl(0 0 100p {vdd})",
        "",
        "* reference through a kit buffer",
        "* The loop run leaves a pulse out by taking ref_en low while the reference is low, so",
        "* every run carries the same enable, and the edges the loop compares keep one shape.",
        ref or reference(stop),
        "Vref_en ref_en 0 dc 1",
        "Bref ref_src 0 v=v(ref_pwl)*v(ref_en)",
        buffered("ref", kind="BUFx4_ASAP7_75t_L"),
        "",
        controls,
        extra,
        "",
        "Xcore ref park inject cp_en preset bias_en r0 r1 b0 b1 b2 b3 b4 b5",
        "+ clk_out cnt_clk clk far vctrl vdd 0 sia_core",
        "Cload clk_out 0 20f",
        "",
        f".tran {step:.3g} {stop:.4g} 0 {step:.3g} uic",
        ".save " + " ".join(f"v({p})" for p in saved) + " i(vdd)"]
    if control:
        lines += [
            ".control",
            "run",
            spicekit.end_marker().rstrip(),
            f"wrdata {name}.dat " + " ".join(f"v({p})" for p in saved) + " i(vdd)",
            ".endc"]
    lines += [".end", ""]
    return "\n".join(lines)


class Ring:
    """Free-running line at one corner: short runs give f(code, vctrl)."""

    def __init__(self, corner, kit, workdir, step=STEP):
        self.corner, self.kit, self.workdir, self.step = corner, kit, workdir, step
        self.runs = 0
        self.cache = {}

    def frequency(self, code, vctrl):
        """Free-running line with the blocks that load it stood in for by kit inverters."""
        key = (code, round(vctrl, 6))
        if key in self.cache:
            return self.cache[key]
        self.runs += 1
        name = f"ring{self.runs:02d}"
        vdd = self.corner.vdd
        static = {"en": 1, "sel": 0, "selb": 1, "ref": 0, **{f"b{i}": (code >> i) & 1 for i in range(6)}}

        def ring_deck(factor):
            step = self.step * factor
            return "\n".join([
                f"* Siatick line for presets, {self.corner.name}, band {code}",
                self.corner.includes().rstrip(),
                f".include {self.kit}",
                f".include {ROOT / 'spice' / 'sia_line.sp'}",
                OPTIONS,
                "Vdd vdd 0 {vdd}",
                "Vaid vaid 0 {vdd}",
                f"Vhold vhold 0 {vctrl:.6f}",
                "Rhold vhold vctrl 1k",
                *[buffered(net, level) for net, level in static.items()],
                "Xline ref sel selb out s1 s2 s3 fb vbp vbn b0 b1 b2 b3 b4 b5 vdd 0 sia_line",
                "Xvi vctrl en vbp vbn icp vdd 0 sia_vi",
                "Npump icp icp vdd vdd pmos_lvt l=40n nfin=3",
                "* counter, prescaler, detector and buffer inputs",
                "Xload1 0 vaid s1 load1 INVx1_ASAP7_75t_L",
                "Xload2 0 vaid s2 load2 INVx1_ASAP7_75t_L",
                "Xload3 0 vaid fb load3 INVx1_ASAP7_75t_L",
                "Xload4 0 vaid fb load4 INVx1_ASAP7_75t_L",
                f".ic v(out)=0 v(s1)={vdd} v(s2)=0 v(s3)={vdd} v(fb)=0",
                f".tran {step:.3g} 4n 0 {step:.3g} uic",
                ".save v(fb)",
                ".control",
                "run",
                spicekit.end_marker().rstrip(),
                f"wrdata {name}.dat v(fb)",
                ".endc",
                ".end", ""])

        retried(lambda factor=1.0: spicekit.run(ring_deck(factor), self.workdir, name, tstop=4e-9))
        wave = spicekit.read_wrdata(self.workdir / f"{name}.dat", ["fb"])
        keep = wave["time"] > 1e-9
        f = measure.frequency(wave["time"][keep], wave["fb"][keep], vdd / 2, skip=1)
        self.cache[key] = f
        return f

    def band(self, target):
        """Binary search on the band code at mid-rail, as the logic does."""
        mid = self.corner.vdd / 2
        code = 0
        for bit in reversed(range(6)):
            trial = code | (1 << bit)
            if self.frequency(trial, mid) >= target:
                code = trial
        # the code just above target; take the neighbour if it lands nearer
        if code < 63 and abs(self.frequency(code + 1, mid) - target) < abs(self.frequency(code, mid) - target):
            code += 1
        return code

    def vctrl_for(self, code, target):
        """Secant search of vctrl for a ring frequency."""
        lo, hi = 0.3 * self.corner.vdd, 0.7 * self.corner.vdd
        v0, v1 = 0.5 * self.corner.vdd, 0.55 * self.corner.vdd
        f0, f1 = self.frequency(code, v0), self.frequency(code, v1)
        for _ in range(6):
            if f1 == f0:
                break
            v2 = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
            v2 = min(max(v2, lo - 0.05), hi + 0.05)
            v0, f0 = v1, f1
            v1, f1 = v2, self.frequency(code, v2)
            if abs(f1 - target) / target < 2e-4:
                break
        if abs(f1 - target) / target > 1e-3:
            raise spicekit.BenchError(f"no vctrl gives {target / 1e9:.4f} GHz in band {code}")
        slope = (f1 - f0) / (v1 - v0)
        return v1, slope


def build_logic(workdir):
    """Verilate the bench wrapper and sia_ctrl into a d_cosim library in the run folder."""
    for source in (WRAPPER, RTL):
        if not source.is_file():
            raise spicekit.BenchError(f"{source} is missing")
    folder = workdir / "logic"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(WRAPPER, folder)
    command = ["ngspice", "vlnggen", "--", "--top-module", WRAPPER.stem, WRAPPER.name, str(RTL)]
    proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(proc.stdout + proc.stderr)
    library = folder / f"{WRAPPER.stem}.so"
    if proc.returncode != 0 or not library.is_file() or "%Error" in proc.stdout + proc.stderr:
        raise spicekit.BenchError(f"Verilator build of sia_ctrl failed; see {folder / 'vlnggen.log'}")
    return library


def retried(simulate):
    """Run once more when ngspice stops with a time step too small.

    At some steps a time point lands a rounding error short of a source's edge and the solver
    stops there (a 2 ps step at 16 ns, for one). The run that stopped is never read."""
    try:
        return simulate()
    except spicekit.BenchError as error:
        if not error.stalled:
            raise
        # signoff voids a run whose output repeats ngspice's message, so it is not echoed
        print(f"the solver stopped on a time step too small, so the run is repeated at "
              f"{RETRY_FACTOR} of the step", file=sys.stderr)
        return simulate(RETRY_FACTOR)


def run_deck(corner, kit, name, controls, stop, workdir, extra="", step=STEP, ref=None):
    retried(lambda factor=1.0: spicekit.run(deck(corner, kit, name, controls, stop, extra,
                                                 step * factor, ref), workdir, name, tstop=stop))
    return spicekit.read_wrdata(workdir / f"{name}.dat", SAVED + ["i(vdd)"])


def at_cycle(cycle):
    """A stop three quarters into reference cycle `cycle`, where the reference is low and the
    cycle's window has closed."""
    return REF_START + (cycle + 0.75) * T_REF


def progress(text):
    print(text, file=sys.stderr, flush=True)


class CountedRun:
    """Stops of the loop run: settling until lock has held, then one missing reference edge.

    Each stop reads every window so far. Once lock has held its 20 cycles, the pulse of the next
    reference cycle is left out (ref_en goes low while the reference is low and comes back after
    the pulse's place), and the windows after it are followed until the recovery has held."""

    def __init__(self, corner, workdir):
        self.corner = corner
        self.path = workdir / "loop.dat"
        self.cycle = PAUSE_CYCLES
        self.locked = None
        self.drop = None
        self.recovery = None
        self.worst = None
        self.wave = None

    @staticmethod
    def bound():
        """The last time the run can reach: injection by INJECT_BY, lock held by LOCK_CYCLES
        after it, the missing edge in the next cycle and DROP_CYCLES windows after that."""
        return at_cycle(INJECT_BY + LOCK_CYCLES + 2 + DROP_CYCLES) + T_REF / 8

    def first(self):
        return at_cycle(self.cycle)

    def read(self):
        return spicekit.read_wrdata(self.path, LOOP_SAVED + ["i(vdd)"])

    def pause(self, end):
        if self.drop is None:
            return self.settling(self.read(), end)
        if self.cycle == self.drop:
            self.cycle += DROP_PAUSE
            return at_cycle(self.cycle), ["alter vref_en dc=1"]
        return self.following(self.read(), end)

    def settling(self, wave, end):
        try:
            t_start, t_win, errors = compared(self.corner, wave)
        except spicekit.BenchError:
            if self.cycle >= INJECT_BY:
                raise
            progress(f"loop: {end * 1e9:.1f} ns, no comparison window yet")
            self.cycle += PAUSE_CYCLES
            return at_cycle(self.cycle), []

        finite = errors[np.isfinite(errors)]
        if finite.size:
            # a run that did not start 10 degrees slow proves nothing about the lock from there
            start_error = float(finite[0])
            if abs(start_error - START_ERROR) > START_TOLERANCE * START_ERROR:
                raise spicekit.BenchError(f"start error {start_error * 1e12:.1f} ps is more than "
                                          f"{START_TOLERANCE:.0%} from {START_ERROR * 1e12:.1f} ps")
        bound = t_start + (LOCK_CYCLES + 0.5) * T_REF
        lock, done = measure.held_lock(t_win, errors, end, bound)
        last = errors[-1] * 1e12 if errors.size else float("nan")
        progress(f"loop: {end * 1e9:.1f} ns, {errors.size} windows, last error {last:.2f} ps"
                 + (f", lock at {(lock - t_start) * 1e9:.2f} ns" if lock is not None else ""))
        if lock is None and done:
            raise spicekit.BenchError(f"lock: not settled to 2 ps with 20 cycles after it within "
                                      f"{LOCK_CYCLES} reference cycles of the first injection")
        if lock is None:
            # a run already inside the tolerance stops again just as its 20th window holds
            ahead = PAUSE_CYCLES
            if errors.size > 10:
                tentative = measure.lock_time(t_win, errors, hold=0)
                if tentative is not None:
                    held = errors.size - 1 - int(np.searchsorted(t_win, tentative))
                    ahead = min(ahead, max(1, 20 - held))
            final = int(np.ceil((bound - REF_START) / T_REF - 0.75))
            self.cycle = max(min(self.cycle + ahead, final), self.cycle + 1)
            return at_cycle(self.cycle), []

        self.locked = wave, end
        self.drop = self.cycle + 1
        self.cycle = self.drop
        return at_cycle(self.drop), ["alter vref_en dc=0"]

    def following(self, wave, end):
        _, t_win, errors = compared(self.corner, wave)
        t_drop = REF_START + self.drop * T_REF
        recovery, worst, done = measure.dropout_recovery(t_win, errors, t_drop, T_REF, LOCK_WINDOW,
                                                         RECOVERY_HOLD, DROP_CYCLES)
        progress(f"loop: {end * 1e9:.1f} ns, {np.sum(t_win > t_drop - T_REF / 2)} windows after "
                 f"the missing edge, last error {errors[-1] * 1e12:.2f} ps")
        if not done and self.cycle >= self.drop + DROP_CYCLES:
            done = True
        if done:
            self.recovery, self.worst, self.wave = recovery, worst, wave
            return None
        self.cycle = min(self.cycle + DROP_PAUSE, self.drop + DROP_CYCLES)
        return at_cycle(self.cycle), []


def counted_run(corner, kit, controls, extra, workdir, step=STEP):
    run = CountedRun(corner, workdir)
    stop = run.bound()
    text = deck(corner, kit, "loop", controls, stop, extra, step, control=False, saved=LOOP_SAVED)
    spicekit.run_paused(text, workdir, "loop", stop, run.first(), run.pause)
    return run


def compared(corner, wave):
    """Phase error of every window after the first injection (the park window is no comparison)."""
    half = corner.vdd / 2
    t = wave["time"]
    inject = measure.crossings(t, wave["inject"], half, "rise")
    if inject.size == 0:
        raise spicekit.BenchError("inject never rose")
    t_win, errors = measure.window_errors(t, wave["xcore.ref_shaped"], wave["xcore.fb"], wave["xcore.sel"], half)
    sel_fall = measure.crossings(t, wave["xcore.sel"], half, "fall")
    first = sel_fall[sel_fall > inject[0]]
    if first.size == 0:
        raise spicekit.BenchError("no injection after park was released")
    keep = t_win > first[0]
    if not np.any(keep):
        raise spicekit.BenchError("no comparison window after the first injection")
    return first[0], t_win[keep], errors[keep]


def retiming(corner, wave):
    """Launched control moves of the whole run with their retimed copies, and the figures on them."""
    half = corner.vdd / 2
    t = wave["time"]
    try:
        ref_rises = measure.crossings(t, wave["ref"], half, "rise")
        if ref_rises.size == 0:
            raise ValueError("the reference never rose")
        moves, unlaunched = measure.control_moves(
            t, wave["clk"], {n: wave[n] for n in RETIMED}, {n: wave[c] for n, c in RETIMED.items()},
            half, LAUNCH_WINDOW, start=ref_rises[0])
        skew = measure.control_skew(moves)
        delays = measure.control_delays(moves, measure.crossings(t, wave["ref"], half, "fall"))
        latched = [m for m in moves if m[0] not in ("park", "inject")]
        hold = measure.hold_margin(latched, measure.crossings(t, wave[SYNC_CLOSE], half, "rise"))
    except ValueError as error:
        raise spicekit.BenchError(f"control retiming: {error}") from None
    return {"moves": moves, "unlaunched": unlaunched, "skew": skew, "delays": delays, "hold": hold}


def probe(corner, kit, code, ratio, vctrl, workdir, index, step=STEP, pump=False, start=""):
    """First comparison window of the whole core started at vctrl, pump off: its error.

    With the pump on, the second window instead, with how far it moved vctrl. The first window
    after the park reads a few ps early against the windows that follow (4 ps at tt), so a lock
    point is read one window later."""
    name = f"probe{index}"
    window = 1 if pump else 0
    stop = REF_START + (first_injection(RELEASE) + 1 + window) * T_REF + PROBE_MARGIN
    wave = run_deck(corner, kit, name, bench_controls(code, ratio, pump), stop,
                    workdir, f".ic v(vctrl)={vctrl:.6f}\n{start}", step)
    _, t_win, errors = compared(corner, wave)
    if errors.size <= window or not np.all(np.isfinite(errors[:window + 1])):
        raise spicekit.BenchError(f"{name} at {vctrl:.4f} V lost a comparison window")
    moved = 0.0
    if pump:
        moved = measure.window_step(wave["time"], wave["vctrl"], wave["xcore.sel"], corner.vdd / 2,
                                    t_win[window])
    progress(f"{name}: vctrl {vctrl:.4f} V, error {errors[window] * 1e12:.2f} ps"
             + (f", vctrl moved {moved * 1e3:.3f} mV" if pump else ""))
    return float(errors[window]), moved


def presets(corner, kit, ratio, workdir, target=START_ERROR, code=None, step=STEP, lock_gain=None,
            guess=None):
    """Band at mid-rail (unless given), then the vctrl that starts the whole core's ring `target`
    slow a cycle.

    With lock_gain (vctrl moved a window per second of error, a first guess) the probes run with
    the pump on and the target becomes the loop's own lock point, the error at which a window
    moves vctrl by nothing; `target` is only the first guess of it. guess, a vctrl and the error
    per volt there, replaces the line's runs as the probes' start."""
    ring = Ring(corner, kit, workdir, step)
    if code is None:
        code = ring.band(ratio * F_REF)
    f_start = ratio / (T_REF + target)
    if guess is None:
        vctrl, slope = ring.vctrl_for(code, f_start)
        # The line alone runs a few percent off the loaded core, so short runs of the whole core
        # correct vctrl by secant, starting from the line's own gain.
        error_per_volt = -ratio * slope / f_start ** 2
    else:
        vctrl, error_per_volt = guess
        slope = -error_per_volt * f_start ** 2 / ratio
    floating = floating_ic(code, floating_levels(corner, kit, code, vctrl, workdir, step))
    gain = lock_gain
    points = []
    for index in range(PROBES_MAX):
        error, moved = probe(corner, kit, code, ratio, vctrl, workdir, index + 1, step,
                             pump=gain is not None, start=floating)
        points.append((vctrl, error, moved))
        if gain is not None:
            if len(points) > 1 and abs(points[-1][1] - points[-2][1]) > LOCK_TOLERANCE:
                (_, e0, m0), (_, e1, m1) = points[-2:]
                gain = (m1 - m0) / (e1 - e0)
            target = error - moved / gain
        if abs(error - target) <= (PROBE_TOLERANCE * START_ERROR if gain is None else LOCK_TOLERANCE):
            break
        if len(points) > 1 and points[-1][1] != points[-2][1]:
            (v0, e0, _), (v1, e1, _) = points[-2:]
            error_per_volt = (e1 - e0) / (v1 - v0)
        vctrl += (target - error) / error_per_volt
    else:
        raise spicekit.BenchError(f"{PROBES_MAX} probes of the whole core did not find a "
                                  f"{target * 1e12:.1f} ps start: {points}")
    return {"code": code, "slope": slope, "v_start": vctrl, "probe_error": error, "target": target,
            "probes": len(points), "ring_runs": ring.runs, "floating": floating}


def step_response(corner, ratio, band, phase_step, guess, gain, workdir, start=None):
    """The transistor loop's answer to a reference phase step.

    The run starts at the loop's own lock point in `band`, found by probes with the pump on
    from the first guess `guess` and `gain` (the model's offset and charge gain). From the
    reference edge STEP_AFTER cycles after the first injection on, every edge comes `phase_step`
    late; the excursion is vctrl less its locked level, sampled half a reference period after
    each of the STEP_CYCLES compared edges from the step on. The locked level follows the loop's
    own trajectory through the PRE_STEP cycles before the step and the run's last cycles
    (measure.drift_baseline)."""
    workdir.mkdir(parents=True, exist_ok=True)
    kit = spicekit.kit_schematics(KIT + LOADS, workdir / "kit.sp")
    preset = presets(corner, kit, ratio, workdir, target=guess, code=band, lock_gain=gain, guess=start)
    start = f".ic v(vctrl)={preset['v_start']:.6f}\n{preset['floating']}"
    controls = bench_controls(band, ratio, True)
    injected = first_injection(RELEASE)

    # phase step
    t_step = REF_START + (injected + STEP_AFTER) * T_REF
    stop = t_step + phase_step + (STEP_CYCLES + STEP_TAIL + 0.75) * T_REF
    wave = run_deck(corner, kit, "step", controls, stop, workdir, start,
                    ref=reference(stop, shift_from=t_step, shift=phase_step))
    _, t_step_win, step_errors = compared(corner, wave)
    samples = t_step + phase_step + (np.arange(-PRE_STEP, STEP_CYCLES + STEP_TAIL) + 0.5) * T_REF
    if samples[-1] > wave["time"][-1]:
        raise spicekit.BenchError("the step run ended before its last sample")
    vctrl = np.interp(samples, wave["time"], wave["vctrl"])
    before, after = vctrl[:PRE_STEP], vctrl[PRE_STEP:]
    peak = np.abs(after - before[-1]).max()
    floor = BASELINE_FLOOR * peak
    # the first windows can still carry the start's own kick, which runs the other way
    first = measure.settling_start(before, floor)
    if PRE_STEP - first < BASELINE_LEAST:
        raise spicekit.BenchError(f"only {PRE_STEP - first} cycles before the step settle one way")
    try:
        baseline = measure.drift_baseline(before[first:], after, TAIL_FIT, floor=floor,
                                          tolerance=TAIL_SHARE * peak)
    except ValueError as error:
        raise spicekit.BenchError(f"step baseline: {error}")
    excursion = after - baseline
    peak = abs(excursion).max()
    left = np.abs(excursion[-TAIL_FIT:]).max()
    if left > TAIL_SHARE * peak:
        raise spicekit.BenchError(f"the excursion is still {left * 1e3:.3f} mV in the baseline's tail")
    if np.ptp(before[-3:]) > STEP_SETTLED * peak:
        raise spicekit.BenchError(f"vctrl moved {np.ptp(before[-3:]) * 1e3:.2f} mV in "
                                  "the three cycles before the step, so the loop was not locked")
    print(f"transistor_tail_share_pct = {100 * left / peak:.3g}")

    excursion = excursion[:STEP_CYCLES]
    return {"excursion": excursion, "t_win": t_step_win, "errors": step_errors, "preset": preset}


def seed_entry(corner_name, path=SEED_TABLE, root=ROOT):
    """The table's entry at a corner: seeds, direction and the table's combined shift in seconds.

    A table made from other netlists than the tree's, or a missing table, corner or field, is an
    error."""
    try:
        model_sources.check(path, mismatch_table.sources_digest(root=root), mismatch_table.REMEDY)
    except model_sources.StaleTable as error:
        raise spicekit.BenchError(str(error)) from None
    with path.open("rb") as handle:
        entry = tomllib.load(handle).get(corner_name)
    if not isinstance(entry, dict):
        raise spicekit.BenchError(f"{path} has no seeds for {corner_name}")
    found = {}
    for key in ("mux_seed", "pfd_seed", "direction", "other_mux_seed", "other_pfd_seed"):
        value = entry.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value == 0 or \
                (key != "direction" and value < 1) or (key == "direction" and value not in (1, -1)):
            raise spicekit.BenchError(f"{path}: {corner_name}.{key} is {value!r}")
        found[key] = value
    shift = entry.get("combined_shift_ps")
    if not isinstance(shift, float) or not np.isfinite(shift) or np.sign(shift) not in (0, found["direction"]):
        raise spicekit.BenchError(f"{path}: {corner_name}.combined_shift_ps is {shift!r}")
    found["shift"] = shift * 1e-12
    return found


def worst_seeds(corner_name, path=SEED_TABLE, root=ROOT):
    """The table's mux and detector seeds at a corner."""
    entry = seed_entry(corner_name, path, root)
    return entry["mux_seed"], entry["pfd_seed"]


def seed_shift(skews, offsets, mux_seed, pfd_seed):
    """Shift of the injected-cycle error in seconds by the two seeds, from the mux's signed skews
    (seconds) and the detector's static offsets (ps), each keyed by seed with the matched at None.

    The injected edge leaves the mux on the reference's path, so a seed moves the error by its
    change of skew, and the loop settles where the detector leaves vctrl alone, so by minus its
    change of offset."""
    for name, found, seed in (("mux skew", skews, mux_seed), ("detector offset", offsets, pfd_seed)):
        missing = [key for key in (None, seed) if key not in found]
        if missing:
            raise spicekit.BenchError(f"no {name} for " + ", ".join("matched" if k is None else f"seed {k}"
                                                                   for k in missing))
        if not np.all(np.isfinite([found[None], found[seed]])):
            raise spicekit.BenchError(f"the {name} is not a number")
    mux_shift = skews[mux_seed] - skews[None]
    pfd_shift = -(offsets[pfd_seed] - offsets[None]) * 1e-12
    return mux_shift, pfd_shift


def with_mismatch(injected, shifts):
    """Injected-cycle error with the measured shift of each pair of seeds, the largest in size.

    The table's seeds move the error furthest either way, and with a small matched error either
    way can end furthest from zero, so both are taken."""
    if not shifts or not np.all(np.isfinite(list(shifts))):
        raise spicekit.BenchError(f"no measured mismatch shift among {shifts!r}")
    return max((injected + shift for shift in shifts), key=abs)


def measured_shift(corner, entry):
    """Shifts in seconds of the table's seed pairs, this way and the other, on short mux and
    detector windows, each against its own matched run."""
    sub = {}
    for name in ("mux", "pfd"):
        sub[name] = copy.copy(corner)
        sub[name].dir = corner.dir / f"mismatch_{name}"
        sub[name].dir.mkdir(parents=True, exist_ok=True)
    pairs = [(entry["mux_seed"], entry["pfd_seed"]), (entry["other_mux_seed"], entry["other_pfd_seed"])]
    rig, code, vctrl = mux_bench.matched_point(sub["mux"])
    skews = {None: mux_bench.windows_run(rig, "inject", code, vctrl)[0]}
    skews.update(mux_bench.seed_skews(sub["mux"], code, vctrl, sorted({m for m, _ in pairs})))
    offsets = pfd_bench.offsets(sub["pfd"], sorted({d for _, d in pairs}))
    return [seed_shift(skews, offsets, mux_seed, pfd_seed) for mux_seed, pfd_seed in pairs]


def mismatched(corner, workdir):
    """The corner's netlist with the table's worst seeds on the mux and on the detector and pump."""
    mux_seed, pfd_seed = worst_seeds(corner.name)
    text = mismatch.netlist(corner.netlist.read_text(), mux_seed, corner.sigma_vt1, MUX_CELLS)
    text = mismatch.netlist(text, pfd_seed, corner.sigma_vt1, DETECTOR_CELLS)
    path = workdir / "cells_mismatch.sp"
    path.write_text(text)
    return path, mux_seed, pfd_seed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12)
    parser.add_argument("--seeds", action="store_true",
                        help="the table's worst seeds on the devices instead of its shift on the figure")
    args = parser.parse_args()

    corner = spicekit.Corner()
    if corner.ratio not in (6, 7, 8):
        raise spicekit.BenchError(f"ratio {corner.ratio} is not 6, 7 or 8")
    ratio = corner.ratio
    workdir = corner.dir / "loop"
    workdir.mkdir(parents=True, exist_ok=True)

    # The run is matched, and injected_error_ps adds the shift that the table's worst seeds of the
    # mux and of the detector with the pump give on short windows of their own benches, either
    # way. With the worst seeds on the whole loop its gain fell below the floor
    # (doc/notes/mismatch-runs.md).
    entry = seed_entry(corner.name)
    if not args.seeds:
        started = time.monotonic()
        (mux_shift, pfd_shift), (other_mux, other_pfd) = measured_shift(corner, entry)
        mismatch_s = time.monotonic() - started
    if args.seeds:
        corner.netlist, mux_seed, pfd_seed = mismatched(corner, workdir)
        print(f"mismatch_mux_seed = {mux_seed}")
        print(f"mismatch_pfd_seed = {pfd_seed}")
    kit = spicekit.kit_schematics(KIT + LOADS, workdir / "kit.sp")
    library = build_logic(workdir)

    started = time.monotonic()
    step = args.step_ps * 1e-12
    preset = presets(corner, kit, ratio, workdir, step=step)
    preset_s = time.monotonic() - started

    # the settling run, the logic parking, injecting and closing the pump, then one missing edge
    started = time.monotonic()
    extra = f".ic v(vctrl)={preset['v_start']:.6f}\n{preset['floating']}"
    controls = logic_controls(preset["code"], ratio, library)
    run = retried(lambda factor=1.0: counted_run(corner, kit, controls, extra, workdir, step * factor))
    loop_s = time.monotonic() - started
    wave, t_locked = run.locked
    simulated = run.wave["time"][-1]

    # every figure but the dropout's comes from the windows and edges before the missing edge
    half = corner.vdd / 2
    t = wave["time"]
    t_start, t_win, errors = compared(corner, wave)
    np.savetxt(workdir / "errors.txt", np.column_stack([t_win, errors]), header="t_s error_s")
    _, t_all, all_errors = compared(corner, run.wave)
    np.savetxt(workdir / "dropout_errors.txt", np.column_stack([t_all, all_errors]), header="t_s error_s")
    finite = errors[np.isfinite(errors)]
    start_error = float(finite[0])
    lock = measure.lock_time(t_win, errors)
    if lock is None:
        raise spicekit.BenchError("the windows kept at the lock stop do not hold lock")
    settled = float(np.mean(errors[-10:]))
    # G is the decay's: the fit starts after the last window that moved away from the settled error
    decay = measure.decay_start(errors, settled)
    try:
        gain = measure.loop_gain(errors[decay:])
    except ValueError as error:
        gain = None
        print(f"loop gain: {error}", file=sys.stderr)
    t_ref = measure.crossings(t, wave["xcore.ref_shaped"], half, "rise")
    t_out = measure.crossings(t, wave["clk_out"], half, "fall")
    injected = measure.injected_error(t_out, t_ref)
    # ngspice prints the stop time to six digits, which can round past the last sample
    t_power = min(t_locked, t[-1])
    power = measure.mean_power(t, -wave["i(vdd)"], corner.vdd, t_power - 10 * T_REF, t_power)
    logic_lock = measure.crossings(t, wave["lock"], half, "rise")
    timing = retiming(corner, run.wave)
    np.savetxt(workdir / "control_moves.txt",
               [(launch, t_in, t_out) for _, launch, t_in, t_out in timing["moves"]],
               header="launch_s input_s retimed_s, controls " + " ".join(m[0] for m in timing["moves"]))

    print(f"band_code = {preset['code']}")
    print(f"vctrl_start_v = {preset['v_start']:.4f}")
    print(f"probe_error_ps = {preset['probe_error'] * 1e12:.2f}")
    print(f"kvco_ghz_per_v = {preset['slope'] / 1e9:.4f}")
    print(f"start_error_ps = {start_error * 1e12:.2f}")
    print(f"missing_windows = {int(np.sum(~np.isfinite(errors)))}")
    print(f"ring_runs = {preset['ring_runs']}")
    print(f"probe_runs = {preset['probes']}")
    print(f"preset_seconds = {preset_s:.0f}")
    print(f"loop_seconds = {loop_s:.0f}")
    print(f"loop_sim_ns = {simulated * 1e9:.2f}")
    print(f"lock_stop_ns = {t_locked * 1e9:.2f}")
    print(f"sim_ns_per_minute = {simulated * 1e9 / (loop_s / 60):.2f}")
    if logic_lock.size:
        print(f"logic_lock_ns = {(logic_lock[0] - t_start) * 1e9:.2f}")
    else:
        print("logic: lock not declared by the missing edge", file=sys.stderr)
    print(f"settled_error_ps = {settled * 1e12:.3f}")
    print(f"decay_from_window = {decay + 1}")
    if gain is not None:
        print(f"loop_gain = {gain:.4f}")
    print(f"lock_ns = {(lock - t_start) * 1e9:.2f}")
    if args.seeds:
        print(f"injected_error_ps = {abs(injected) * 1e12:.3f}")
        print(f"injected_signed_ps = {injected * 1e12:.3f}")
    else:
        shifts = [mux_shift + pfd_shift, other_mux + other_pfd]
        print(f"injected_error_ps = {abs(with_mismatch(injected, shifts)) * 1e12:.3f}")
        print(f"injected_matched_ps = {injected * 1e12:.3f}")
        print(f"mismatch_shift_ps = {shifts[0] * 1e12:.3f}")
        print(f"mismatch_mux_shift_ps = {mux_shift * 1e12:.3f}")
        print(f"mismatch_pfd_shift_ps = {pfd_shift * 1e12:.3f}")
        print(f"mismatch_table_shift_ps = {entry['shift'] * 1e12:.3f}")
        print(f"mismatch_other_shift_ps = {shifts[1] * 1e12:.3f}")
        print(f"mismatch_seconds = {mismatch_s:.0f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"control_moves = {len(timing['moves'])}")
    print(f"control_unlaunched = {timing['unlaunched']}")
    print(f"control_skew_ps = {timing['skew'] * 1e12:.2f}")
    print(f"control_delay_min_ps = {timing['delays'].min() * 1e12:.2f}")
    print(f"control_delay_max_ps = {timing['delays'].max() * 1e12:.2f}")
    print(f"control_hold_ps = {timing['hold'] * 1e12:.2f}")
    if run.worst is not None and np.isfinite(run.worst):
        print(f"dropout_worst_ps = {run.worst * 1e12:.2f}")
    if run.recovery is None:
        print(f"missing edge: the error did not hold within {LOCK_WINDOW * 1e12:.0f} ps of its level "
              f"before for {RECOVERY_HOLD} windows within {DROP_CYCLES}", file=sys.stderr)
    else:
        print(f"dropout_cycles = {run.recovery}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.BenchError, ValueError) as err:
        spicekit.fail(str(err))
