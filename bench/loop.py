"""Closed loop on transistors: presets from short ring runs, then a settling run."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicekit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 500e6
T_REF = 1 / F_REF
START_ERROR = 10 / 360 * T_REF
RELEASE = 2.5e-9
PROBE_STOP = 9.4e-9
KIT = ["BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L"]
LOADS = ["INVx1_ASAP7_75t_L"]
AID_DRIVERS = False
ASSEMBLIES = ["sia_line.sp", "sia_presc.sp", "sia_core.sp"]
PROBES = ["ref", "xcore.fb", "xcore.sel", "xcore.out", "vctrl", "clk_out", "far"]


def driver(net, kind):
    """Bench inputs reach the core through kit buffers; aid runs use a plain resistor."""
    if AID_DRIVERS:
        return f"R{net}buf {net}_src {net} 100"
    return f"X{net}buf 0 vaid {net}_src {net} {kind}"


def deck(corner, kit, name, code, ratio, body, stop, probes, aids=""):
    bits = [(code >> i) & 1 for i in range(6)]
    r = ratio - 6
    lines = [
        f"* Siatick {name}, {corner.name}, N = {ratio}, band {code}",
        corner.includes().rstrip(),
        f".include {kit}",
        *[f".include {ROOT / 'spice' / a}" for a in ASSEMBLIES],
        aids,
        ".options method=trap reltol=1e-4 klu",
        "",
        "* supplies ramp from zero: the operating point of the dynamic nodes does not converge",
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        "Vaid vaid 0 pwl(0 0 100p {vdd})",
        "",
        "* reference through a kit buffer",
        "Vref ref_src 0 pulse(0 {vdd} 1n 15p 15p 985p 2n)",
        driver("ref", "BUFx4_ASAP7_75t_L"),
        "",
        "* static controls",
    ]
    static = {"r0": r & 1, "r1": r >> 1, "bias_en": 1,
              **{f"b{i}": bits[i] for i in range(6)}}
    for net, level in static.items():
        lines.append(f"V{net} {net}_src 0 {{{level}*vdd}}")
        lines.append(driver(net, "BUFx2_ASAP7_75t_L"))
    lines += [body, "",
              "Xcore ref park inject cp_en preset bias_en r0 r1 b0 b1 b2 b3 b4 b5",
              "+ clk_out cnt_clk clk far vctrl vdd 0 sia_core",
              "Cload clk_out 0 20f",
              "",
              f".tran 1p {stop:.4g} 0 1p uic",
              ".save " + " ".join(f"v({p})" for p in probes) + " i(vdd)",
              ".control",
              "run",
              spicekit.end_marker().rstrip(),
              f"wrdata {name}.dat " + " ".join(f"v({p})" for p in probes) + " i(vdd)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def control(net, steps):
    """A bench control through a kit buffer; steps are (time, level) pairs."""
    points = []
    for t, level in steps:
        if points:
            points.append(f"{t:.4g} {points[-1].split()[1]}")
            t += 15e-12
        points.append(f"{t:.4g} {{{level}*vdd}}")
    return f"V{net} {net}_src 0 pwl({' '.join(points)})\n" + driver(net, "BUFx2_ASAP7_75t_L")


class Ring:
    """Free-running line at one corner: short runs give f(code, vctrl)."""

    def __init__(self, corner, kit, ratio, workdir, aids):
        self.corner, self.kit, self.ratio = corner, kit, ratio
        self.workdir, self.aids = workdir, aids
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
        bits = [(code >> i) & 1 for i in range(6)]
        lines = [
            f"* Siatick line for presets, {self.corner.name}, band {code}",
            self.corner.includes().rstrip(),
            f".include {self.kit}",
            f".include {ROOT / 'spice' / 'sia_line.sp'}",
            self.aids,
            ".options method=trap reltol=1e-4 klu",
            "Vdd vdd 0 {vdd}",
            "Vaid vaid 0 {vdd}",
            f"Vhold vhold 0 {vctrl:.6f}",
            "Rhold vhold vctrl 1k",
        ]
        static = {"en": 1, "sel": 0, "selb": 1, "ref": 0, **{f"b{i}": bits[i] for i in range(6)}}
        for net, level in static.items():
            lines.append(f"V{net} {net}_src 0 {{{level}*vdd}}")
            lines.append(driver(net, "BUFx2_ASAP7_75t_L"))
        lines += [
            "Xline ref sel selb out s1 s2 s3 fb vbp vbn b0 b1 b2 b3 b4 b5 vdd 0 sia_line",
            "Xvi vctrl en vbp vbn icp vdd 0 sia_vi",
            "Npump icp icp vdd vdd pmos_lvt l=20n nfin=4",
            "* counter, prescaler, detector and buffer inputs",
            "Xload1 0 vaid s1 load1 INVx1_ASAP7_75t_L",
            "Xload2 0 vaid s2 load2 INVx1_ASAP7_75t_L",
            "Xload3 0 vaid fb load3 INVx1_ASAP7_75t_L",
            "Xload4 0 vaid fb load4 INVx1_ASAP7_75t_L",
            f".ic v(out)=0 v(s1)={vdd} v(s2)=0 v(s3)={vdd} v(fb)=0",
            ".tran 2p 4n 0 2p uic",
            ".control",
            "run",
            spicekit.end_marker().rstrip(),
            f"wrdata {name}.dat v(fb)",
            ".endc",
            ".end", ""]
        spicekit.run("\n".join(lines), self.workdir, name, tstop=4e-9)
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


def settle(corner, kit, ratio, code, v_start, workdir, aids, stop, name="loop", pump=True):
    body = "\n".join([
        "* parked from power-up, then inject with the pump on",
        control("park", [(0, 1), (RELEASE, 0)]),
        control("inject", [(0, 0), (RELEASE, 1)]),
        control("cp_en", [(0, 0), (RELEASE, int(pump))]),
        control("preset", [(0, 0)]),
        f".ic v(vctrl)={v_start:.6f}",
    ])
    text = deck(corner, kit, name, code, ratio, body, stop, PROBES, aids)
    spicekit.run(text, workdir, name, tstop=stop)
    return spicekit.read_wrdata(workdir / f"{name}.dat", PROBES + ["i(vdd)"])


def compared(corner, wave):
    """Phase error of every window after the first injection (the park window is no comparison)."""
    half = corner.vdd / 2
    t_win, errors = measure.window_errors(wave["time"], wave["ref"], wave["xcore.fb"],
                                          wave["xcore.sel"], half)
    sel_fall = measure.crossings(wave["time"], wave["xcore.sel"], half, "fall")
    first = sel_fall[sel_fall > RELEASE]
    if first.size == 0:
        raise spicekit.BenchError("no injection after park was released")
    keep = t_win > first[0]
    if not np.any(keep):
        raise spicekit.BenchError("no comparison window after the first injection")
    return t_win[keep], errors[keep]


def with_aids(corner, names, workdir):
    """Swap cells for their bench aids: strip them from a netlist copy and include the aids."""
    if not names:
        return ""
    text = corner.netlist.read_text()
    for name in names:
        aid = ROOT / "bench" / "aids" / f"{name}.sp"
        if not aid.is_file():
            raise spicekit.BenchError(f"no bench aid {aid}")
        text = re.sub(rf"^\.subckt {name}\b.*?^\.ends[^\n]*\n", "", text, flags=re.M | re.S | re.I)
        logic = aid.with_suffix(".v")
        if logic.is_file():
            subprocess.run(["iverilog", "-o", str(workdir / f"{name}_aid"), str(logic)], check=True)
    stripped = workdir / "cells_without_aided.sp"
    stripped.write_text(text)
    corner.netlist = stripped
    files = [ROOT / "bench" / "aids" / "levels.sp"] + [ROOT / "bench" / "aids" / f"{n}.sp" for n in names]
    return "".join(f".include {f}\n" for f in files)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop-ns", type=float, default=200.0)
    parser.add_argument("--aid", default="",
                        help="comma-separated cells replaced by their bench aids under bench/aids; "
                             "figures are then printed with an aid_ prefix and are no transistor result")
    args = parser.parse_args()

    corner = spicekit.Corner()
    if corner.ratio not in (6, 7, 8):
        raise spicekit.BenchError(f"ratio {corner.ratio} is not 6, 7 or 8")
    workdir = corner.dir / "loop"
    workdir.mkdir(parents=True, exist_ok=True)
    kit = spicekit.kit_schematics(KIT + LOADS, workdir / "kit.sp")
    names = [a for a in args.aid.split(",") if a]
    aids = with_aids(corner, names, workdir)
    global AID_DRIVERS
    # kit cells beside the behavioural aids slow the solver to a crawl
    AID_DRIVERS = bool(names)
    prefix = "aid_" if names else ""

    started = time.monotonic()
    ratio = corner.ratio
    target = ratio * F_REF
    ring = Ring(corner, kit, ratio, workdir, aids)
    code = ring.band(target)
    v_lock, slope = ring.vctrl_for(code, target)

    # start slow by the 10 degree error: N T = T_ref + error
    f_start = ratio / (T_REF + START_ERROR)
    v_guess, _ = ring.vctrl_for(code, f_start)

    # The line alone runs a few percent off the loaded core, so one short run of the
    # whole core with the pump off measures the start error and corrects vctrl.
    wave = settle(corner, kit, ratio, code, v_guess, workdir, aids, PROBE_STOP, "probe", pump=False)
    _, probe = compared(corner, wave)
    if not np.all(np.isfinite(probe)):
        raise spicekit.BenchError("the probe run lost a comparison window")
    error_per_volt = -ratio * slope / f_start ** 2
    v_start = v_guess + (START_ERROR - float(np.mean(probe))) / error_per_volt
    preset_s = time.monotonic() - started

    started = time.monotonic()
    stop = args.stop_ns * 1e-9
    wave = settle(corner, kit, ratio, code, v_start, workdir, aids, stop)
    loop_s = time.monotonic() - started

    half = corner.vdd / 2
    t = wave["time"]
    t_win, errors = compared(corner, wave)
    lock = measure.lock_time(t_win, errors)
    settled = float(np.mean(errors[-10:]))
    t_ref = measure.crossings(t, wave["ref"], half, "rise")
    t_out = measure.crossings(t, wave["clk_out"], half, "fall")
    power = measure.mean_power(t, -wave["i(vdd)"], corner.vdd, t[-1] - 10 * T_REF, t[-1])

    # a loop that has not settled has no gain or injected error to give
    try:
        gain = measure.loop_gain(errors)
    except ValueError as error:
        gain = None
        print(f"loop gain: {error}", file=sys.stderr)
    try:
        injected = measure.injected_error(t_out, t_ref)
    except ValueError as error:
        injected = None
        print(f"injected error: {error}", file=sys.stderr)

    print(f"band_code = {code}")
    print(f"vctrl_lock_v = {v_lock:.4f}")
    print(f"vctrl_start_v = {v_start:.4f}")
    print(f"probe_error_ps = {np.mean(probe) * 1e12:.2f}")
    print(f"kvco_ghz_per_v = {slope / 1e9:.4f}")
    if np.any(np.isfinite(errors)):
        print(f"start_error_ps = {errors[np.isfinite(errors)][0] * 1e12:.2f}")
    print(f"missing_windows = {int(np.sum(~np.isfinite(errors)))}")
    if np.isfinite(settled):
        print(f"settled_error_ps = {settled * 1e12:.3f}")
    if gain is not None:
        print(f"loop_gain = {gain:.4f}")
    print(f"ring_runs = {ring.runs}")
    print(f"preset_seconds = {preset_s:.0f}")
    print(f"loop_seconds = {loop_s:.0f}")
    print(f"sim_ns_per_minute = {args.stop_ns / (loop_s / 60):.2f}")
    if lock is None:
        print("lock: not settled to 2 ps with 20 cycles after it", file=sys.stderr)
    else:
        print(f"{prefix}lock_ns = {lock * 1e9:.2f}")
    if injected is not None:
        print(f"{prefix}injected_error_ps = {abs(injected) * 1e12:.3f}")
    print(f"{prefix}power_mw = {power * 1e3:.4f}")
    np.savetxt(workdir / "errors.txt", np.column_stack([t_win, errors]), header="t_s error_s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.BenchError, ValueError) as err:
        spicekit.fail(str(err))
