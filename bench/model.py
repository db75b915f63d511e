#!/usr/bin/env python3
"""Sampled loop model at one corner: short block runs, the fitted parameters and the loop figures."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import spicekit  # noqa: E402
from measure import crossings  # noqa: E402
from spicekit import BenchError  # noqa: E402

import model  # noqa: E402
from model import fit, sources  # noqa: E402

# bench/loop.py puts bench/ first on the path, so it is imported after the model package
import injection  # noqa: E402
import loop  # noqa: E402
import noise  # noqa: E402
import selection  # noqa: E402
# the counter's retire after the later edge at each corner, as the detector bench uses it
from pfd import SEL_LAG, SEL_LAGS  # noqa: E402

F_REF = 500e6
T_REF = 1 / F_REF
RATIOS = (6, 7, 8)
START_ERROR = 10 / 360 * T_REF

# vctrl of the ring runs, as fractions of vdd: across the line bench's compliance window and
# one point past each end, so dT/dv is measured at the ends too; 0 V is the bias switched off
COMPLIANCE = (0.3, 0.7)
BAND_FRACTIONS = (0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75)
MID = 0.5
GRID = 9
SETTLE, PERIODS = 2, 3
MARGIN = 1.1
STEPS_PER_PERIOD = 100
# steps of 3 ps and more stall the solver on vctrl at ff
MAX_STEP = 2.5e-12

# detector and pump windows, in ps; None is a window with fb and no reference edge. The small
# errors bracket the static offset (about -4 ps), where the loop works once it has settled.
ERRORS_PS = [0, 16, -16, 22, -22, 28, -28, 40, -40, None, -2, -4, -6, -8, -12, 4, 8]
# windows within this of the offset give the gains the loop sees near lock
NEAR_OFFSET_PS = 9.0
PRESET_CYCLES = 2
FIRST_EDGE = 0.5e-9
RING_PERIOD = 250e-12
FALLBACK = 1.5e-9        # the counter retires sel about this long after it rises (select bench, tt)
EDGE = 20e-12
PUMP_STEP, PUMP_STEP_FINE = 3e-12, 1e-12

# pump currents from vdd down to one step above 0 V, where the V-I has no current to solve for;
# preset, filter capacitance and leakage at mid-rail
DC_POINTS = 20
PRESET_START = 5e-9
PROBE_CURRENT, PROBE_START, PROBE_STOP = 2e-6, 10e-9, 11e-9
LEAK_START, LEAK_STOP = 15e-9, 30e-9
LEAK_STEP = 20e-12
# the preset settles with 10 to 15 ns, and its final value is read at the end of the run,
# so the run goes on to about eight time constants at ss
PRESET_SPAN = 120e-9
PRESET_SPANS = 6

DRIVERS = ["BUFx2_ASAP7_75t_L", "INVx1_ASAP7_75t_L"]

# late-start bisection at N = 8 up to half a ring period, where the ring has no pulse left
# behind the injected edge; five runs leave a bracket of about 4 ps
CAPTURE_RATIO = 8
CAPTURE_RUNS = 5

# injected ring: vctrl either side of the lock points, and free-running points left out near them
INJECT_KIT = ["BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L", "INVx1_ASAP7_75t_L"]
INJECT_SPAN = 10e-3
INJECT_KEEP = 15e-3
INJECT_SWITCH = 0.15e-9

# The rows read the model fitted to free-running rings and to the pump's charge over every
# window. MODEL_FIT=injected (make model-injected) fits dT/dv from the injected ring at the lock
# points and the pump's gain near the offset instead; that model reads G 10 to 20 % higher, and
# its bandwidth at ff leaves the 25 MHz row (doc/notes/model-agreement.md).
FITS = ("free", "injected")


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def pulses(spans, top, t_stop):
    """PWL of (rise, fall) pulses with EDGE ramps, low outside them."""
    points = [(0.0, 0.0)]
    for rise, fall in spans:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, top),
                   (fall - EDGE / 2, top), (fall + EDGE / 2, 0.0)]
    points.append((t_stop, 0.0))
    return pwl(points)


def drivers(corner):
    """Kit buffers and inverters for the benches, unless the netlist already carries them."""
    present = set(re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(), re.M | re.I))
    missing = [name for name in DRIVERS if name not in present]
    path = corner.dir / "model_drivers.sp"
    if missing:
        spicekit.kit_schematics(missing, path)
    else:
        path.write_text("* bench drivers come with the netlist\n")
    return path


# Ring

def ring_deck(corner, kit, runs):
    vdd = corner.vdd
    lines = [
        f"* Siatick model fit: free-running ring, {len(runs)} runs at {corner.name}",
        corner.includes().rstrip(),
        f".include {kit}",
        f".include {ROOT / 'spice' / 'sia_line.sp'}",
        ".options method=trap klu abstol=1e-10",
        "",
        "* supply",
        "Vdd vdd 0 {vdd}",
        "",
        "* control voltage through a source resistance",
        f"Vhold hold 0 {MID * vdd:.6g}",
        "Rhold hold vctrl 1k",
        "",
        "* static inputs through kit inverters, so each source holds the complement",
        "Vhi hi_src 0 0",
        "Xhi 0 vdd hi_src hi INVx1_ASAP7_75t_L",
        "Vlo lo_src 0 {vdd}",
        "Xlo 0 vdd lo_src lo INVx1_ASAP7_75t_L",
        "Vref ref_src 0 {vdd}",
        "Xref 0 vdd ref_src ref INVx1_ASAP7_75t_L",
    ]
    for i in range(6):
        lines += [f"Vb{i} b{i}_src 0 {{vdd}}", f"Xb{i} 0 vdd b{i}_src b{i} INVx1_ASAP7_75t_L"]
    lines += [
        "",
        "* ring free running (sel low), bias on",
        "Xline ref lo hi out s1 s2 s3 fb vbp vbn b0 b1 b2 b3 b4 b5 vdd 0 sia_line",
        "* icp's own load does not reach the ring, so the pump stays out of this deck",
        "Xvi vctrl hi vbp vbn vdd vdd 0 sia_vi",
        "",
        "* ring loads: output buffer, counter clock, prescaler, detector flop",
        "Xbuf fb clk_out vdd 0 sia_buf",
        "Cload clk_out 0 20f",
        "Xctrload 0 vdd out ctrload INVx1_ASAP7_75t_L",
        "Xprescload 0 vdd s2 prescload INVx1_ASAP7_75t_L",
        "Xpfdload 0 vdd fb pfdload INVx1_ASAP7_75t_L",
        "",
        ".ic v(out)=0 v(s1)={vdd} v(s2)=0 v(s3)={vdd} v(fb)=0",
        ".save v(fb)",
        "",
        ".control",
    ]
    for run in runs:
        lines.append(f"* {run['name']}: code {run['code']}, vctrl {run['vctrl']:.4f} V, ref {run['ref']}")
        lines.append(f"alter vhold dc={run['vctrl']:.6g}")
        lines.append(f"alter vref dc={(1 - run['ref']) * vdd:.6g}")
        for i in range(6):
            lines.append(f"alter vb{i} dc={(1 - (run['code'] >> i & 1)) * vdd:.6g}")
        lines.append(f"tran {run['tmax']:.4g} {run['tstop']:.9g} 0 {run['tmax']:.4g}")
        lines.append(f"wrdata {run['name']}.dat v(fb)")
        lines.append(spicekit.end_marker().replace("sia_tend", f"tend_{run['name']}").rstrip())
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def ring_periods(corner, kit, runs, name, fine=False):
    """Period of each run.

    A run short of edges is rerun once, sized from the edges it gave; a run that stalls on
    a long step is rerun at 1 ps.
    """
    for run in runs:
        run["tmax"] = 1e-12 if fine else min(run["guess"] / STEPS_PER_PERIOD, MAX_STEP)
        run["tstop"] = (SETTLE + PERIODS + 1) * MARGIN * run["guess"]
    try:
        log = spicekit.run(ring_deck(corner, kit, runs), corner.dir, name)
    except BenchError:
        log = (corner.dir / f"{name}.log").read_text(errors="replace")
    ends = spicekit.measures(log)
    periods, short, stalled = {}, [], []
    for run in runs:
        end = ends.get(f"tend_{run['name']}".lower())
        if end is None or end < run["tstop"] * (1 - 1e-5):
            if fine:
                raise BenchError(f"{run['name']}: transient stopped at {end}; see {name}.log")
            stalled.append(run)
            continue
        wave = spicekit.read_wrdata(corner.dir / f"{run['name']}.dat", ["fb"])
        edges = crossings(wave["time"], wave["fb"], corner.vdd / 2, "rise")
        try:
            periods[run["name"]] = fit.mean_period(edges, SETTLE, PERIODS)
        except ValueError:
            if name.endswith("_longer"):
                raise BenchError(f"{run['name']}: {edges.size} ring edges in a resized run")
            guess = np.diff(edges)[-1] * 1.05 if edges.size >= 3 else 2 * run["guess"]
            short.append(dict(run, guess=guess))
    if stalled:
        periods.update(ring_periods(corner, kit, stalled, name + "_fine", fine=True))
    if short:
        periods.update(ring_periods(corner, kit, short, name + "_longer", fine))
    return periods


def run_name(code, fraction, ref=0):
    return f"ring_c{code}_v{round(fraction * 1000)}" + ("_refhigh" if ref else "")


def fit_ring(corner, kit, figures):
    """Ring periods over codes and vctrl, each ratio's band, and the ring table."""
    vdd = corner.vdd
    mid = MID * vdd

    # both ends of the code range, each sized from the one before, then the bits at mid-rail
    # and the ring with its bias off
    first = ring_periods(corner, kit, [dict(code=0, vctrl=mid, ref=0, guess=300e-12,
                                            name=run_name(0, MID))], "ring_code0")
    t0 = first[run_name(0, MID)]
    first.update(ring_periods(corner, kit, [dict(code=63, vctrl=mid, ref=0, guess=4 * t0,
                                                 name=run_name(63, MID))], "ring_code63"))
    t63 = first[run_name(63, MID)]

    def guess(code):
        return t0 + (t63 - t0) * code / 63 + 0.02 * t0

    runs = [dict(code=c, vctrl=mid, ref=0, guess=guess(c), name=run_name(c, MID))
            for c in (1, 2, 4, 8, 16, 32)]
    runs += [dict(code=c, vctrl=0.0, ref=0, guess=1.3 * guess(c), name=run_name(c, 0.0))
             for c in (0, 16)]
    runs += [dict(code=c, vctrl=mid, ref=1, guess=guess(c), name=run_name(c, MID, 1))
             for c in (0, 32)]
    first.update(ring_periods(corner, kit, runs, "ring_codes"))
    runs += [dict(code=c, vctrl=mid, ref=0, name=run_name(c, MID)) for c in (0, 63)]
    low_periods = {(r["code"], r["vctrl"]): first[r["name"]] for r in runs if not r["ref"]}

    # The reference is high half the time in the loop and in the search, and then the mux
    # pulls its output down faster. The speed-up is taken as linear in the period.
    t_low = np.array([first[run_name(c, MID)] for c in (0, 32)])
    t_high = np.array([first[run_name(c, MID, 1)] for c in (0, 32)])
    delta_slope, delta_zero = np.polyfit(t_low, t_low - t_high, 1)

    def effective(T):
        return float(fit.harmonic(T, T - (delta_zero + delta_slope * T)))

    eff_mid = {code: effective(T) for (code, v), T in low_periods.items() if v == mid}
    weights = fit.band_weights(eff_mid)

    # the band nearest each target at mid-rail, then that band over vctrl
    def mid_period(code):
        return eff_mid[0] + fit.band_offset(weights, code)

    chosen = {N: min(range(64), key=lambda b: abs(N * mid_period(b) - T_REF)) for N in RATIOS}
    low_weights = fit.band_weights({code: T for (code, v), T in low_periods.items() if v == mid})

    def band_guess(code, fraction):
        # the fine range is about a tenth of the period, slower at the low end
        return (t0 + fit.band_offset(low_weights, code)) * (1.15 if fraction < MID else 1.0)

    runs = []
    for N, band in chosen.items():
        runs += [dict(code=band, vctrl=f * vdd, ref=0, guess=band_guess(band, f),
                      name=run_name(band, f)) for f in BAND_FRACTIONS]
    band8 = chosen[8]
    if band8 not in (0, 32):
        runs.append(dict(code=band8, vctrl=mid, ref=1, guess=band_guess(band8, MID),
                         name=run_name(band8, MID, 1)))
    unique = {}
    for r in runs:
        if r["ref"] or (r["code"], r["vctrl"]) not in low_periods:
            unique.setdefault(r["name"], r)
    runs = list(unique.values())
    second = ring_periods(corner, kit, runs, "ring_bands")
    for r in runs:
        if not r["ref"]:
            low_periods[(r["code"], r["vctrl"])] = second[r["name"]]

    # the table from the single bits and the target bands; code 63 and the target bands
    # at mid-rail check its interpolation between the bits
    periods = {key: effective(T) for key, T in low_periods.items()}
    checks = {key: T for key, T in periods.items()
              if key[1] == mid and key[0] not in (0, 1, 2, 4, 8, 16, 32)}
    table = {key: T for key, T in periods.items() if key not in checks}
    voltages, base, scale = fit.ring_table(table, weights)

    t8 = low_periods[(band8, mid)]
    figures["ref_high_delta_ps"] = float(delta_zero + delta_slope * t8) * 1e12
    if band8 not in (0, 32):
        measured = t8 - second[run_name(band8, MID, 1)]
        figures["ref_high_check_ps"] = (measured - (delta_zero + delta_slope * t8)) * 1e12
    figures["mid_code0_ghz"] = 1e-9 / periods[(0, mid)]
    figures["mid_code63_ghz"] = 1e-9 / periods[(63, mid)]
    figures["ring_runs"] = len(first) + len(second)
    return dict(weights=weights, voltages=voltages, base=base, scale=scale,
                periods=periods, checks=checks, chosen=chosen)


# Injected ring

def injected_times(count):
    """Reference edges of the windows read, one voltage each, and the run's stop.

    The first window after park reads a few ps early, so the second is read. Two windows are
    skipped after each change of vctrl while the V-I settles."""
    first = loop.REF_START + loop.first_injection(loop.RELEASE) * T_REF
    reads = [first + (3 * k + 2) * T_REF for k in range(count)]
    return reads, reads[-1] + loop.PROBE_MARGIN


def injected_deck(corner, kit, ratio, band, voltages, floating, step):
    """Ring, reference stages, counter and V-I as in the core, injected every reference cycle
    with the pump left out and vctrl stepped through `voltages`."""
    reads, stop = injected_times(len(voltages))
    points = [(0.0, voltages[0])]
    for at, v in zip(reads[:-1], voltages[1:]):
        points += [(at + INJECT_SWITCH, points[-1][1]), (at + INJECT_SWITCH + EDGE, v)]
    points.append((stop, voltages[-1]))
    return stop, "\n".join([
        f"* Siatick model fit: injected ring, ratio {ratio}, band {band} at {corner.name}",
        corner.includes().rstrip(),
        f".include {kit}",
        f".include {ROOT / 'spice' / 'sia_line.sp'}",
        loop.OPTIONS,
        "",
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        "Vaid vaid 0 pwl(0 0 100p {vdd})",
        "",
        "* reference through a kit buffer and the reference stages",
        loop.reference(stop),
        "Xrefbuf 0 vaid ref_pwl ref BUFx4_ASAP7_75t_L",
        "",
        loop.bench_controls(band, ratio, False),
        "",
        "* vctrl held by the bench",
        f"Vvctrl vctrl 0 {pwl(points)}",
        "",
        "Xline ref_shaped sel selb out s1 s2 s3 fb vbp vbn b0 b1 b2 b3 b4 b5 vdd 0 sia_line",
        "Xrefline ref ref_shaped vbp vbn b0 b1 b2 b3 b4 b5 vdd 0 sia_refline",
        "Xvi vctrl bias_en vbp vbn icp vdd 0 sia_vi",
        "Xctr out ref_shaped fb park inject r0 r1 sel selb pfd_en vdd 0 sia_ctr",
        "Xbuf fb clk_out vdd 0 sia_buf",
        "Cload clk_out 0 20f",
        "",
        "* pump bias, detector and prescaler inputs",
        "Npump icp icp vdd vdd pmos_lvt l=40n nfin=6",
        "Xrefload 0 vdd ref_shaped refload INVx1_ASAP7_75t_L",
        "Xfbload 0 vdd fb fbload INVx1_ASAP7_75t_L",
        "Xselload 0 vdd sel selload INVx1_ASAP7_75t_L",
        "Xprescload 0 vdd s2 prescload INVx1_ASAP7_75t_L",
        *[f"Cw{k} {net} 0 {{cwire}}" for k, net in enumerate(["sel", "selb", "pfd_en", "icp", "vbp", "vbn", "ref"])],
        floating,
        "",
        f".tran {step:.3g} {stop:.4g} 0 {step:.3g} uic",
        ".save v(ref_shaped) v(fb) v(sel) v(inject)",
        ".control",
        "run",
        spicekit.end_marker().rstrip(),
        "wrdata injected.dat v(ref_shaped) v(fb) v(sel) v(inject)",
        ".endc",
        ".end", ""])


def injected_errors(corner, kit, ratio, band, voltages, floating, workdir):
    """Window error of the injected ring at each voltage."""
    name = f"injected_n{ratio}"

    def simulate(factor=1.0):
        stop, text = injected_deck(corner, kit, ratio, band, voltages, floating, loop.STEP * factor)
        spicekit.run(text.replace("injected.dat", f"{name}.dat"), workdir, name, tstop=stop)

    loop.retried(simulate)
    wave = spicekit.read_wrdata(workdir / f"{name}.dat", ["ref_shaped", "fb", "sel", "inject"])
    wave = {"time": wave["time"], "inject": wave["inject"], "xcore.ref_shaped": wave["ref_shaped"],
            "xcore.fb": wave["fb"], "xcore.sel": wave["sel"]}
    _, t_win, errors = loop.compared(corner, wave)
    reads, _ = injected_times(len(voltages))
    found = []
    for at in reads:
        pick = np.abs(t_win - at) < 0.25 * T_REF
        if np.count_nonzero(pick) != 1 or not np.isfinite(errors[pick][0]):
            raise BenchError(f"{name}: no comparison window at {at * 1e9:.2f} ns")
        found.append(float(errors[pick][0]))
    return found


def injected_points(lock, span=INJECT_SPAN):
    """vctrl of a band's injected runs, `span` either side of its lock point."""
    return [lock - span, lock + span]


def injected_table(points, weights, bands, locks, slopes, ratios, span=INJECT_SPAN, keep=INJECT_KEEP):
    """Ring table with the injected ring's slope.

    The free-running table's dependence on vctrl is stretched about the mean lock point by the
    mean ratio of the injected slope to the free-running one over the bands in `ratios`, every
    voltage but 0 V (the bias switched off). Around every lock point each ratio's band then runs
    straight with its own slope from `slopes`, through the stretched period at its lock point;
    stretched points closer than `keep` to that stretch are left out."""
    voltages, base, scale = fit.ring_table(points, weights)
    base_curve, scale_curve = model.loop.Curve(voltages, base), model.loop.Curve(voltages, scale)
    free = {N: base_curve(locks[N], True) + scale_curve(locks[N], True) * fit.band_offset(weights, b)
            for N, b in bands.items()}
    ratio = float(np.mean([slopes[N] / free[N] for N in bands if N in ratios]))
    centre = float(np.mean(list(locks.values())))
    base_c, scale_c = base_curve(centre), scale_curve(centre)
    stretched = {v: (b if v == 0 else base_c + ratio * (b - base_c),
                     s if v == 0 else scale_c + ratio * (s - scale_c))
                 for v, b, s in zip(voltages, base, scale)}
    base_curve = model.loop.Curve(voltages, [stretched[v][0] for v in voltages])
    scale_curve = model.loop.Curve(voltages, [stretched[v][1] for v in voltages])

    def period(code, v):
        return base_curve(v) + scale_curve(v) * fit.band_offset(weights, code)

    local = sorted({round(v, 4) for N in bands for v in injected_points(locks[N], span)})
    merged = [local[0]]
    for v in local[1:]:
        if v - merged[-1] >= 2e-3:
            merged.append(v)
    low, high = merged[0], merged[-1]
    table = {(code, v): period(code, v) for code, v in points
             if v == 0 or not low - keep < v < high + keep}
    for N, band in bands.items():
        slope = slopes[N] if N in ratios else ratio * free[N]
        for v in merged:
            table[(band, v)] = period(band, locks[N]) + slope * (v - locks[N])
    return fit.ring_table(table, weights), ratio


def fit_injected(corner, params, ring, figures, ratios=RATIOS):
    """The ring table again, with dT/dv from the injected ring at the loop's lock points.

    The bands of ratios left out of `ratios` keep the free-running ring's slope there."""
    locks, bands = {}, {}
    for N, band in ring["chosen"].items():
        try:
            locks[N] = model.lock_vctrl(params, N, band)
            bands[N] = band
        except ValueError as error:
            print(f"injected ring, ratio {N}: {error}", file=sys.stderr)
    if len(locks) < 2:
        raise BenchError("fewer than two ratios lock in the free-running table")
    workdir = corner.dir / "injected"
    workdir.mkdir(parents=True, exist_ok=True)
    kit = spicekit.kit_schematics(INJECT_KIT, workdir / "kit.sp")
    levels = loop.floating_levels(corner, kit, 0, float(np.mean(list(locks.values()))), workdir)
    voltages, errors, slopes = {}, {}, {}
    for N, band in bands.items():
        slopes[N] = model.ring_slope(params, band, locks[N])
        figures[f"free_slope_n{N}_ps_per_mv"] = -slopes[N] * 1e9
        if N not in ratios:
            continue
        voltages[N] = injected_points(locks[N])
        floating = loop.floating_ic(band, levels, prefix="")
        errors[N] = injected_errors(corner, kit, N, band, voltages[N], floating, workdir)
        slopes[N] = (errors[N][1] - errors[N][0]) / (voltages[N][1] - voltages[N][0]) / N
        figures[f"injected_slope_n{N}_ps_per_mv"] = -slopes[N] * 1e9
        figures[f"injected_error_n{N}_ps"] = float(np.mean(errors[N])) * 1e12
    figures["injected_runs"] = len(errors)
    table = {key: T for key, T in ring["periods"].items() if key not in ring["checks"]}
    result, ratio = injected_table(table, ring["weights"], bands, locks, slopes, list(errors))
    figures["injected_slope_ratio"] = ratio
    return result, dict(voltages=voltages, errors=errors, bands={N: bands[N] for N in errors})


# Detector and pump

def window_plan(sel_lag=SEL_LAG):
    """Reference edges, fb pulses and sel windows of the charge deck."""
    cycles = PRESET_CYCLES + len(ERRORS_PS)
    ref_rises = [FIRST_EDGE + k * T_REF for k in range(cycles + 1)]
    ref, fb, sel, plan = [], [], [], []
    for k, rise in enumerate(ref_rises[:-1]):
        error = ERRORS_PS[k - PRESET_CYCLES] if k >= PRESET_CYCLES else 0.0
        if k < PRESET_CYCLES:
            ref.append((rise, rise + T_REF / 2))
            continue
        if error is None:
            # sel rises half a ring cycle before fb, and the counter's fallback retires it
            fb.append((rise, rise + RING_PERIOD / 2))
            sel.append((rise - RING_PERIOD / 2, rise - RING_PERIOD / 2 + FALLBACK))
        else:
            e = error * 1e-12
            ref.append((rise, rise + T_REF / 2))
            fb.append((rise + e, rise + e + RING_PERIOD / 2))
            sel.append((min(rise, rise + e) - RING_PERIOD / 2, max(rise, rise + e) + sel_lag))
        plan.append(error)
    ref.append((ref_rises[-1], ref_rises[-1] + T_REF / 2))
    t_stop = ref_rises[-1] + 0.2e-9
    return ref, fb, sel, plan, t_stop


def charge_deck(corner, kit, step):
    vdd = corner.vdd
    ref, fb, sel, _, t_stop = window_plan(SEL_LAGS.get(corner.name, SEL_LAG))
    preset_end = FIRST_EDGE + (PRESET_CYCLES - 0.5) * T_REF
    return f"""* Siatick model fit: detector and pump charge per window at {corner.name}
{corner.includes()}.include {kit}
.options method=trap klu abstol=1e-10

* supply from zero, since the kit flops' operating point does not converge
Vdd vdd 0 PWL(0 0 100p {vdd})

* reference, ring edge, select window and preset through kit buffers
Vref_src ref_src 0 {pulses(ref, vdd, t_stop)}
Vfb_src fb_src 0 {pulses(fb, vdd, t_stop)}
Vsel_src sel_src 0 {pulses(sel, vdd, t_stop)}
Vpre_src pre_src 0 PWL(0 {vdd} {preset_end:.6g} {vdd} {preset_end + EDGE:.6g} 0)
Ven_src en_src 0 PWL(0 0 100p {vdd})
Xdref 0 vdd ref_src ref BUFx2_ASAP7_75t_L
Xdfb 0 vdd fb_src fb BUFx2_ASAP7_75t_L
Xdsel 0 vdd sel_src sel BUFx2_ASAP7_75t_L
Xdpre 0 vdd pre_src preset BUFx2_ASAP7_75t_L
Xden 0 vdd en_src en BUFx2_ASAP7_75t_L

* detector, pump and the V-I that biases it from vctrl
Xvi vctrl en vbp vbn icp vdd 0 sia_vi
Xpfd ref fb sel en up upb dn dnb far vdd 0 sia_pfd
Xcp up upb dn dnb en preset icp vctrl vdd 0 sia_cp
Xfarload 0 vdd far farb INVx1_ASAP7_75t_L

.ic v(vctrl)={vdd / 2:.6g}
.save v(vctrl) v(sel) v(up) v(dn) v(far)
.tran 1p {t_stop:.6g} 0 {step:.3g} uic

.control
run
wrdata model_charge.dat v(vctrl) v(sel) v(up) v(dn) v(far)
{spicekit.end_marker()}.endc
.end
"""


def fit_charge(corner, kit, figures, near_offset=False):
    """Charge gain of each sign, offset, lock window and the one-sided step, at mid-rail."""
    vdd = corner.vdd
    _, _, windows, plan, t_stop = window_plan(SEL_LAGS.get(corner.name, SEL_LAG))
    try:
        spicekit.run(charge_deck(corner, kit, PUMP_STEP), corner.dir, "model_charge", tstop=t_stop)
        figures["charge_step_ps"] = PUMP_STEP * 1e12
    except BenchError as error:
        # a kit flop's parasitic node stalled a 2 ps step at tt, while 1 ps ran through
        print(f"charge deck at {PUMP_STEP * 1e12:.0f} ps: {error}; rerun at "
              f"{PUMP_STEP_FINE * 1e12:.0f} ps", file=sys.stderr)
        spicekit.run(charge_deck(corner, kit, PUMP_STEP_FINE), corner.dir, "model_charge", tstop=t_stop)
        figures["charge_step_ps"] = PUMP_STEP_FINE * 1e12
    data = spicekit.read_wrdata(corner.dir / "model_charge.dat", ["vctrl", "sel", "up", "dn", "far"])
    t = data["time"]

    opens = crossings(t, data["sel"], vdd / 2, "rise")
    closes = crossings(t, data["sel"], vdd / 2, "fall")
    planned = np.array(windows)
    if opens.size != len(windows) or closes.size != len(windows):
        raise BenchError(f"charge deck: {opens.size} sel rises and {closes.size} falls "
                         f"for {len(windows)} windows")
    if np.max(np.abs(opens - planned[:, 0])) > 40e-12 or np.max(np.abs(closes - planned[:, 1])) > 40e-12:
        raise BenchError("charge deck: sel edges are off their planned times")

    # vctrl over each whole reference cycle, so the pump's idle leakage is counted too
    marks = np.append(opens - 100e-12, opens[-1] - 100e-12 + T_REF)
    if marks[-1] > t[-1]:
        raise BenchError("charge deck: the run ends before the last cycle does")
    v = np.interp(marks, t, data["vctrl"])
    steps = np.diff(v)
    far = np.interp(closes + 600e-12, t, data["far"])
    if np.any((far > 0.1 * vdd) & (far < 0.9 * vdd)):
        raise BenchError("charge deck: far is not at a logic level in the middle of a cycle")
    far = far > vdd / 2

    compared = np.array([e is not None for e in plan])
    errors = np.array([e if e is not None else np.nan for e in plan]) * 1e-12
    wide_late, wide_early, wide_off = fit.charge_fit(errors[compared], steps[compared])
    near = compared & (np.abs(np.nan_to_num(errors) + wide_off) <= NEAR_OFFSET_PS * 1e-12)
    if near_offset:
        late, early, shift = fit.charge_fit(errors[near] + wide_off, steps[near])
        e_off = wide_off + shift
    else:
        late, early, e_off = wide_late, wide_early, wide_off
    window_late, window_early = fit.window_edges(errors[compared & (errors != 0)],
                                                 far[compared & (errors != 0)])
    one_sided = float(steps[~compared][0])

    # the reset overlap, both pulses of the zero-error window
    zero = int(np.nonzero(errors == 0)[0][0])
    inside = (t >= opens[zero]) & (t <= closes[zero] + 150e-12)
    widths = []
    for pulse in ("up", "dn"):
        rises = crossings(t[inside], data[pulse][inside], vdd / 2, "rise")
        falls = crossings(t[inside], data[pulse][inside], vdd / 2, "fall")
        if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
            raise BenchError(f"charge deck: {rises.size} {pulse} rises and {falls.size} falls at zero error")
        widths.append(falls[0] - rises[0])

    figures["charge_late_mv_per_ps"] = -late * 1e-9
    figures["charge_early_mv_per_ps"] = -early * 1e-9
    figures["charge_wide_late_mv_per_ps"] = -wide_late * 1e-9
    figures["charge_wide_early_mv_per_ps"] = -wide_early * 1e-9
    figures["near_windows"] = int(np.count_nonzero(near))
    figures["offset_ps"] = e_off * 1e12
    figures["window_late_ps"] = window_late * 1e12
    figures["window_early_ps"] = window_early * 1e12
    figures["one_sided_mv"] = one_sided * 1e3
    figures["reset_overlap_ps"] = min(widths) * 1e12
    return dict(late=late, early=early, e_off=e_off, window_late=window_late,
                window_early=window_early, one_sided=one_sided, vctrl=float(v[0]))


def run_past_gmin(deck, corner, name, tstop=None):
    """Run a pump deck whose operating point needs gmin stepping.

    The stepping's warnings are let through only when it completed; anything else fails as
    in spicekit.run.
    """
    try:
        return spicekit.run(deck, corner.dir, name, tstop=tstop)
    except BenchError:
        log = (corner.dir / f"{name}.log").read_text(errors="replace")
        bad = [line for line in log.splitlines()
               if re.search(r"\berror\b|aborted|timestep too small|failed", line, re.I)]
        end = spicekit.measures(log).get("sia_tend")
        if bad or "gmin stepping completed" not in log.lower():
            raise
        if tstop is not None and (end is None or end < tstop * (1 - 1e-6)):
            raise
        return log


def pump_dc_deck(corner, kit):
    vdd = corner.vdd
    return f"""* Siatick model fit: pump currents over vctrl at {corner.name}
{corner.includes()}.include {kit}
* sparse solver: KLU meets a singular matrix while gmin stepping finds the operating point
.options method=trap abstol=1e-10

* supply and static levels through kit buffers
Vdd vdd 0 {vdd}
Vhi hi_src 0 {vdd}
Xhi 0 vdd hi_src hi BUFx2_ASAP7_75t_L
Vlo lo_src 0 0
Xlo 0 vdd lo_src lo BUFx2_ASAP7_75t_L

* up alone and down alone into a forced vctrl, each V-I following it
Vforce force 0 {MID * vdd:.6g}
Vup_meter vup force 0
Vdn_meter force vdn 0
Xviup force hi vbpup vbnup icpup vdd 0 sia_vi
Xcpup hi lo lo hi hi lo icpup vup vdd 0 sia_cp
Xvidn force hi vbpdn vbndn icpdn vdd 0 sia_vi
Xcpdn lo hi hi lo hi lo icpdn vdn vdd 0 sia_cp

.control
op
dc vforce {vdd:.6g} {0.5 * vdd / DC_POINTS:.6g} {-vdd / DC_POINTS:.6g}
wrdata model_pump_dc.dat i(vup_meter) i(vdn_meter)
.endc
.end
"""


def leak_deck(corner, kit):
    vdd = corner.vdd
    t_stop = max(LEAK_STOP, PRESET_START + PRESET_SPAN) + 0.5e-9
    probe = pwl([(0, 0), (PROBE_START, 0), (PROBE_START + 10e-12, PROBE_CURRENT),
                 (PROBE_STOP, PROBE_CURRENT), (PROBE_STOP + 10e-12, 0), (t_stop, 0)])
    return t_stop, f"""* Siatick model fit: preset, filter capacitance and vctrl leakage at {corner.name}
{corner.includes()}.include {kit}
* sparse solver: KLU meets a singular matrix while gmin stepping finds the operating point
.options method=trap abstol=1e-10

* supply and static levels through kit buffers
Vdd vdd 0 {vdd}
Vhi hi_src 0 {vdd}
Xhi 0 vdd hi_src hi BUFx2_ASAP7_75t_L
Vlo lo_src 0 0
Xlo 0 vdd lo_src lo BUFx2_ASAP7_75t_L

* preset from the low compliance end
Vpre_src pre_src 0 PWL(0 0 {PRESET_START:.6g} 0 {PRESET_START + EDGE:.6g} {vdd})
Xdpre 0 vdd pre_src preset BUFx2_ASAP7_75t_L
Xvipre vpre hi vbppre vbnpre icppre vdd 0 sia_vi
Xcppre lo hi lo hi lo preset icppre vpre vdd 0 sia_cp

* pump disabled at mid-rail: a short current pulse gives Cf, then it leaks
Iprobe 0 voff {probe}
Xvioff voff hi vbpoff vbnoff icpoff vdd 0 sia_vi
Xcpoff lo hi lo hi lo lo icpoff voff vdd 0 sia_cp

* pump enabled and idle at mid-rail
Xviidle vidle hi vbpidle vbnidle icpidle vdd 0 sia_vi
Xcpidle lo hi lo hi hi lo icpidle vidle vdd 0 sia_cp

.ic v(vpre)={COMPLIANCE[0] * vdd:.6g} v(voff)={MID * vdd:.6g} v(vidle)={MID * vdd:.6g}
.save v(vpre) v(voff) v(vidle)
.tran 1p {t_stop:.6g} 0 {LEAK_STEP:.3g}

.control
run
wrdata model_leak.dat v(vpre) v(voff) v(vidle)
{spicekit.end_marker()}.endc
.end
"""


def fit_pump(corner, kit, charge, figures):
    """Pump currents over vctrl scale the mid-rail gains; leakage, Cf and preset from a second deck."""
    vdd = corner.vdd
    run_past_gmin(pump_dc_deck(corner, kit), corner, "model_pump_dc")
    data = np.loadtxt(corner.dir / "model_pump_dc.dat", ndmin=2)
    if data.shape != (DC_POINTS, 4):
        raise BenchError(f"pump deck: {data.shape[0]} DC points, {DC_POINTS} expected")
    data = data[np.argsort(data[:, 0])]
    grid, i_up, i_dn = data[:, 0], data[:, 1], data[:, 3]
    i_up_mid = float(np.interp(charge["vctrl"], grid, i_up))
    i_dn_mid = float(np.interp(charge["vctrl"], grid, i_dn))
    if i_up_mid <= 0 or i_dn_mid <= 0:
        raise BenchError(f"pump deck: up {i_up_mid} A and down {i_dn_mid} A at mid-rail")
    floor = fit.reach(grid, i_dn)[0]
    ceiling = fit.reach(grid, i_up)[1]

    t_stop, deck = leak_deck(corner, kit)
    run_past_gmin(deck, corner, "model_leak", t_stop)
    tran = spicekit.read_wrdata(corner.dir / "model_leak.dat", ["vpre", "voff", "vidle"])
    t = tran["time"]

    def slope(node):
        v0, v1 = np.interp([LEAK_START, LEAK_STOP], t, tran[node])
        return (v1 - v0) / (LEAK_STOP - LEAK_START)

    droop_off, droop_idle = slope("voff"), slope("vidle")
    before, after = PROBE_START - 0.5e-9, PROBE_STOP + 0.5e-9
    moved = np.diff(np.interp([before, after], t, tran["voff"]))[0] - droop_off * (after - before)
    if moved <= 0:
        raise BenchError(f"leak deck: the capacitance probe moved vctrl by {moved} V")
    cf = PROBE_CURRENT * (PROBE_STOP - PROBE_START) / moved
    try:
        v_preset, tau = fit.preset_settling(t, tran["vpre"], PRESET_START + EDGE, PRESET_SPANS)
    except ValueError as error:
        raise BenchError(f"leak deck: {error}") from None

    figures["cf_ff"] = cf * 1e15
    figures["icp_ua"] = 0.5 * (i_up_mid + i_dn_mid) * 1e6
    figures["droop_off_mv_per_us"] = droop_off * 1e-3
    figures["droop_idle_mv_per_us"] = droop_idle * 1e-3
    figures["reach_low_v"] = floor
    figures["reach_high_v"] = ceiling
    figures["preset_v"] = v_preset
    figures["preset_tau_ns"] = tau * 1e9
    return dict(
        pump_vctrl=list(grid),
        pump_late=list(charge["late"] * np.clip(i_up, 0, None) / i_up_mid),
        pump_early=list(charge["early"] * np.clip(i_dn, 0, None) / i_dn_mid),
        e_off=[charge["e_off"]] * grid.size,
        droop_off=[droop_off] * grid.size,
        droop_idle=[droop_idle] * grid.size,
        v_floor=floor, v_ceiling=ceiling, v_preset=v_preset, preset_tau=tau,
        cf=cf, icp=0.5 * (i_up_mid + i_dn_mid))


# Capture limit

def ring_setting(ring, compliance, period, near):
    """(band, vctrl) nearest `near` whose fitted ring gives `period` inside the compliance window."""
    table = SimpleNamespace(band_weight=ring["weights"], ring_vctrl=ring["voltages"],
                            ring_base=ring["base"], ring_scale=ring["scale"])
    low, high = compliance
    for band in sorted(range(64), key=lambda b: abs(b - near)):
        def miss(v, b=band):
            return model.ring_period(table, b, v) - period
        if miss(low) * miss(high) <= 0:
            return band, brentq(miss, low, high, xtol=1e-7)
    raise BenchError(f"no band reaches a {period * 1e12:.2f} ps ring period in the compliance window")


def fit_capture(corner, ring, compliance, figures):
    """Latest late start at N = 8 that the transistors capture, with the select bench's runs.

    A start on time gives the ring's offset and how far the injected ring lies from the fitted
    one; the bisection then runs between it and half a ring period."""
    ratio = CAPTURE_RATIO
    rig = injection.Rig(corner, selection.STEP)
    arrival = next(entry[3] for entry in selection.STARTS[ratio] if entry[0] == "late_step")
    near = ring["chosen"][ratio]

    code, vctrl = ring_setting(ring, compliance, T_REF / ratio, near)
    run = selection.start(rig, f"n{ratio}_capture_on_time", ratio, code, vctrl, arrival, 1)
    first = run.first
    if first is None or not np.isfinite(first["error"]) or not np.isfinite(first["detuning"]):
        raise BenchError("capture: the start on time has no clean comparison")
    offset = first["error"] - first["detuning"]
    scale = first["period"] * ratio / T_REF

    def setting(period):
        return ring_setting(ring, compliance, period / scale, near)

    limit = selection.late_capture(rig, ratio, setting, offset, arrival, [(first["detuning"], True)],
                                   runs=CAPTURE_RUNS)
    figures["capture_offset_ps"] = offset * 1e12
    figures[f"late_capture_ps_n{ratio}"] = limit * 1e12
    return limit


# Loop figures

def loop_figures(params, ring, figures):
    """G of each ratio's band and its neighbours over the compliance window, and the bandwidth rows.

    G is printed at both compliance ends and at the lock point; the rows take the least and
    greatest G over a grid across the window, with each pump side's gain, since the loop can
    lock anywhere in the fine range of a band that the search ends on.
    """
    window = np.linspace(*params.compliance, GRID)
    gains = []
    for N, band in ring["chosen"].items():
        figures[f"band_n{N}"] = band
        try:
            v_lock = model.lock_vctrl(params, N, band)
            figures[f"vctrl_lock_n{N}_v"] = v_lock
            figures[f"g_n{N}_lock"] = model.loop_gain(params, N, band, v_lock)
        except ValueError as error:
            print(f"lock point: {error}", file=sys.stderr)
        for b in (band - 1, band, band + 1):
            if not 0 <= b < 64:
                continue
            for end, v in zip(("low", "high"), params.compliance):
                figures[f"g_n{N}_b{b}_{end}"] = model.loop_gain(params, N, b, v)
            gains += [model.loop_gain(params, N, b, v, side)
                      for v in window for side in ("late", "early")]

    bandwidths = [model.bandwidth_hz(G, params.t_ref) for G in gains]
    figures["g_least"] = min(gains)
    figures["g_greatest"] = max(gains)
    figures["bandwidth_low_mhz"] = min(bandwidths) / 1e6
    figures["bandwidth_high_mhz"] = max(bandwidths) / 1e6

    # the transistor loop's settling from its 10 degree start, for the length of that run
    try:
        figures["settle_ns_n8"] = model.settle_time(params, 8, ring["chosen"][8], START_ERROR) * 1e9
    except ValueError as error:
        print(f"settling from a 10 degree start: {error}", file=sys.stderr)


def ring_checks(params, ring, figures):
    """How far the ring table lies from the periods it was fitted to, and from those left out."""
    def worst(points):
        return 100 * max(abs(model.ring_period(params, code, v) / T - 1) for (code, v), T in points)

    fitted = [(key, T) for key, T in ring["periods"].items() if key not in ring["checks"]]
    bands = [(key, T) for key, T in ring["checks"].items() if key[0] != 63]
    figures["ring_fit_error_pct"] = worst(fitted)
    if bands:
        figures["band_check_error_pct"] = worst(bands)
    figures["code63_check_error_pct"] = worst([(key, T) for key, T in ring["checks"].items()
                                               if key[0] == 63])


def cold_start(params_path, figures):
    """Reset release to lock with the band search, the RTL around the model, at each ratio.

    Returns False when a cold start could not run; a run that ends in cal_fail or without
    lock is a result, counted in cold_start_failures, and leaves lock_us unprinted.
    """
    script = ROOT / "tb" / "cold_start.py"
    if not script.is_file():
        print(f"{script.relative_to(ROOT)} is missing, so lock_us can't be measured", file=sys.stderr)
        return False
    times, failures, ran = [], 0, True
    for N in RATIOS:
        proc = subprocess.run([sys.executable, str(script), "--params", str(params_path),
                               "--ratio", str(N)], cwd=ROOT, capture_output=True, text=True)
        values = spicekit.measures(proc.stdout)
        if proc.returncode == 0 and "lock_us" in values and "band" in values:
            figures[f"lock_us_n{N}"] = values["lock_us"]
            figures[f"search_band_n{N}"] = int(values["band"])
            times.append(values["lock_us"])
            continue
        reason = " | ".join((proc.stdout + proc.stderr).strip().splitlines()[-3:])
        print(f"cold start at ratio {N}: {reason}", file=sys.stderr)
        if proc.returncode != 0 and re.search(r"^(cal_fail|no lock within)", proc.stdout, re.M):
            failures += 1
        else:
            ran = False
    figures["cold_start_failures"] = failures
    if len(times) == len(RATIOS):
        figures["lock_us"] = max(times)
    return ran


# Transistor side of the step comparison

def lock_guess(injected, ratio, target):
    """vctrl at which the injected ring's window error is `target`, and the error per volt there."""
    if injected["bands"].get(ratio) is None:
        raise BenchError(f"no injected ring at ratio {ratio}")
    v = np.asarray(injected["voltages"][ratio], dtype=float)
    e = np.asarray(injected["errors"][ratio], dtype=float)
    slope, intercept = np.polyfit(v, e, 1)
    if not abs(slope) > 1e-12:
        raise BenchError("the injected ring's error does not move with vctrl")
    return float((target - intercept) / slope), float(slope)


def transistor_step(corner, params, ratio, band, phase_step, injected):
    """vctrl excursion of the transistor loop over the 30 cycles after a reference phase step.

    Returns what model.step_excursion returns for the model: vctrl minus its locked value
    after each reference cycle, the reference edges coming phase_step later from cycle 0 on.
    The run starts at the transistor loop's own lock point, which probes find from the fitted
    static offset and charge gain, starting where the injected ring's error meets that offset.
    """
    if len(model.step_excursion(params, ratio, band, phase_step)) != loop.STEP_CYCLES:
        raise BenchError("the model and the transistor run cover different cycle counts")
    offset = -float(np.mean(params.e_off))
    v_lock = model.lock_vctrl(params, ratio, band)
    gain = abs(0.5 * (model.pump_gain(params, v_lock, 1.0) + model.pump_gain(params, v_lock, -1.0)))
    start = lock_guess(injected, ratio, offset)
    run = loop.step_response(corner, ratio, band, phase_step, offset, gain, corner.dir / "step", start)
    excursion = run["excursion"]
    np.savetxt(corner.dir / "step" / "errors.txt", np.column_stack([run["t_win"], run["errors"]]),
               header="t_s error_s")
    print(f"transistor_vctrl_start_v = {run['preset']['v_start']:.4f}")
    print(f"transistor_lock_error_ps = {run['preset']['target'] * 1e12:.2f}")
    print(f"transistor_start_error_ps = {run['preset']['probe_error'] * 1e12:.2f}")
    print(f"transistor_probes = {run['preset']['probes']}")
    print(f"transistor_peak_mv = {excursion[np.argmax(np.abs(excursion))] * 1e3:.4g}")
    print(f"transistor_sum_mv = {excursion.sum() * 1e3:.4g}")
    print(f"transistor_decay_g = {model.decay_gain(excursion):.4g}")
    return excursion


def report(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", action="store_true",
                        help="after the fits, compare the model with the transistor loop on a phase step")
    args = parser.parse_args()

    started = time.monotonic()
    corner = spicekit.Corner()
    corner.dir.mkdir(parents=True, exist_ok=True)
    kit = drivers(corner)
    figures = {}

    fit_kind = os.environ.get("MODEL_FIT") or "free"
    if fit_kind not in FITS:
        raise BenchError(f"MODEL_FIT is {fit_kind!r}, not one of {', '.join(FITS)}")
    print(f"# model fit: {fit_kind}", file=sys.stderr)
    ring = fit_ring(corner, kit, figures)
    charge = fit_charge(corner, kit, figures, near_offset=fit_kind == "injected")
    pump = fit_pump(corner, kit, charge, figures)
    compliance = [f * corner.vdd for f in COMPLIANCE]
    capture = fit_capture(corner, ring, compliance, figures)

    def fitted(voltages, base, scale):
        return model.Params(
            corner=corner.name, vdd=corner.vdd, t_ref=T_REF,
            compliance=compliance,
            ring_vctrl=voltages, ring_base=base, ring_scale=scale,
            band_weight=ring["weights"], window_late=charge["window_late"],
            window_early=charge["window_early"], one_sided_step=charge["one_sided"],
            fallback=FALLBACK, capture_late=capture, **pump)

    # the free-running table places the lock points, where the injected ring gives dT/dv; the
    # step bench starts its transistor loop from the injected ring with either fit, and compares
    # at N = 8 alone, so it runs the injected ring at that ratio only
    params = free = fitted(ring["voltages"], ring["base"], ring["scale"])
    injected = None
    if fit_kind == "injected" or args.step:
        table, injected = fit_injected(corner, free, ring, figures, (8,) if args.step else RATIOS)
        if fit_kind == "injected":
            params = fitted(*table)
    params_path = corner.dir / "params.toml"
    ran_at = sources.run_corner(corner.name, corner.vdd, corner.temp, res_scale=corner.res_scale,
                                cap_scale=corner.cap_scale, cwire=corner.cwire,
                                sigma_vt1=corner.sigma_vt1)
    params.save(params_path, f"bench/model.py at {corner.name} (signoff sim signoff/siatick.toml "
                             f"model --corner {corner.name}; make model-params keeps the table)",
                sources.digest({"corners": [ran_at]}))
    ring_checks(params, ring, figures)
    loop_figures(params, ring, figures)
    fits_s = time.monotonic() - started
    figures["fit_seconds"] = round(fits_s)

    if args.step:
        band = ring["chosen"][8]
        excursion = model.step_excursion(params, 8, band, START_ERROR)
        figures["model_peak_mv"] = excursion[np.argmax(np.abs(excursion))] * 1e3
        figures["model_sum_mv"] = excursion.sum() * 1e3
        figures["model_decay_g"] = model.decay_gain(excursion)
        report(figures)
        transistors = transistor_step(corner, params, 8, band, START_ERROR, injected)
        print(f"error_pct = {model.error_pct(excursion, transistors):.3f}")
        return

    report(figures)
    lock = {}
    ran = cold_start(params_path, lock)
    report(lock)

    # random jitter (rj_ps and its table by source): its rows hold at tt alone, so the noise
    # runs are left out at ss and ff
    if corner.name == "tt":
        report(noise.estimate(corner, kit, params, ring["chosen"][8], corner.dir / "noise",
                              figures["reset_overlap_ps"] * 1e-12))
    if not ran:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        spicekit.fail(str(error))
