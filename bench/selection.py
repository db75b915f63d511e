"""Select counter on the ring: starts from park with the ring on time and detuned, and a lost reference."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injection  # noqa: E402
import measure  # noqa: E402
import select_windows as sw  # noqa: E402
import spicekit  # noqa: E402

T_REF = injection.T_REF
RATIOS = (6, 8)
AIM = 1.1
MARGIN = 1.4
LOST_SPAN = 10e-9
# the one fallback window opens about 1.9 ns after the last reference edge and lasts up to about 2 ns
SHORT_SPAN = 4.2e-9
FAR = 150e-12
# The starts compare edges a few ps apart against 5 ps limits; at 4 ps their figures stay within
# 0.3 ps of a 3 ps run (tt), for three quarters of the time points.
STEP = 4e-12
# bisection runs for the latest late start that reads true, at each ratio
CAPTURE_RUNS = 4

# Starts for each ratio: name, detuning (in steps plus counts, or in seconds), arrival of
# park and inject after a reference rise, and windows compared. The late ring one step
# plus one count off gets a second window, because a late retire or a shortened fb pulse
# shows only in the cycle after it. The arrivals of the starts on time and early span the
# reference period; the late far start arrives just before the falling edge, which keeps
# its run short.
STARTS = {
    6: [("on_time", 0, 0.0, 1.6e-9, 1), ("early_step", -1, 0.0, 0.1e-9, 1),
        ("late_step", 1, 0.0, 0.9e-9, 2), ("early_far", 0, -FAR, 0.9e-9, 1),
        ("late_far", 0, FAR, 0.95e-9, 1)],
    8: [("on_time", 0, 0.0, 0.8e-9, 1), ("early_step", -1, 0.0, 1.95e-9, 1),
        ("late_step", 1, 0.0, 0.5e-9, 2), ("early_far", 0, -FAR, 0.9e-9, 1),
        ("late_far", 0, FAR, 0.95e-9, 1)],
}


def edges(wave, net, vdd, kind="rise"):
    return measure.crossings(wave["time"], wave[net], vdd / 2, kind)


class Run:
    """One start from park: its windows, comparisons and detector enable."""

    def __init__(self, wave, vdd, ratio):
        self.wave = wave
        self.ref = edges(wave, "ref", vdd)
        self.windows = sw.windows(edges(wave, "sel", vdd), edges(wave, "sel", vdd, "fall"))
        self.t_inject = sw.first_injection(self.windows, self.ref)
        self.park_close = self.windows[0][1]
        self.records = sw.compare(self.windows, self.ref, edges(wave, "fb", vdd), ratio, self.park_close)
        enable = edges(wave, "pfd_en", vdd)
        if enable.size != 1 or not 0 < enable[0] - self.park_close < 0.2e-9:
            raise spicekit.BenchError(f"pfd_en rose {enable.size} times, not once just after the park window")
        self.enable = enable[0] - self.park_close

    @property
    def first(self):
        return self.records[0] if self.records else None


def start(rig, name, ratio, code, vctrl, arrival, windows, lost=0.0, late=0.0):
    wave, _ = rig.inject(name, code, vctrl, ratio, arrival, windows, lost, late=late)
    run = Run(wave, rig.vdd, ratio)
    for k, record in enumerate(run.records[:windows], 1):
        print(f"# {name}, band {code}, vctrl {vctrl:.4f} V: window {k} reads "
              f"{sw.detector_error(record) * 1e12:.1f} ps, ring detuned {record['detuning'] * 1e12:.1f} ps, "
              f"{record['cycle_edges']} fb edges in the cycle", file=sys.stderr)
    return run


def late_probe(rig, ratio, setting, offset, arrival, prefix):
    """probe(aim) for sw.late_bisection: a start with the ring `aim` late over two windows.

    `setting(period)` gives the (code, vctrl) of a ring period, and `offset` is the error less
    the detuning of the start on time."""
    runs = []

    def probe(aim):
        runs.append(aim)
        name = f"{prefix}_capture{len(runs)}"
        code, vctrl = setting(injection.period_for(aim, ratio))
        run = start(rig, name, ratio, code, vctrl, arrival, 2, late=MARGIN * aim)
        records = run.records[:2]
        reasons = sw.capture_verdict(records, 2, ratio, offset)
        for reason in reasons:
            print(f"# {name} fails: {reason}", file=sys.stderr)
        return (records[0]["detuning"] if records else np.nan), not reasons

    return probe


def late_capture(rig, ratio, setting, offset, arrival, known, runs=CAPTURE_RUNS, prefix=None):
    """Latest late start that reads true, by bisection from the starts in `known`.

    `known` holds (late, ok) of starts already run, at least one of which read true. The
    bracket ends at the earliest later start that failed, or at half a ring period, where the
    ring has no pulse left behind the injected edge."""
    passed = [late for late, ok in known if ok and np.isfinite(late)]
    if not passed:
        raise spicekit.BenchError(f"N = {ratio}: no start read true to begin the capture bisection")
    low = max(passed)
    high = min([late for late, ok in known if not ok and np.isfinite(late) and late > low]
               + [T_REF / (2 * ratio)])
    if not high > low:
        raise spicekit.BenchError(f"N = {ratio}: a start {low * 1e12:.1f} ps late read true, past half a ring period")
    probe = late_probe(rig, ratio, setting, offset, arrival, prefix or f"n{ratio}")
    limit, probes = sw.late_bisection(probe, low, high, runs)
    for aim, late, ok in probes:
        print(f"# N = {ratio}: capture probe aimed {aim * 1e12:.1f} ps, ring {late * 1e12:.1f} ps late, "
              f"{'reads true' if ok else 'fails'}", file=sys.stderr)
    return limit


def hit(run, detuning):
    """The ring's detuning reached the target without passing MARGIN times it."""
    got = run.first["detuning"] if run.first else np.nan
    return np.isfinite(got) and abs(detuning) <= abs(got) <= MARGIN * abs(detuning) \
        and np.sign(got) == np.sign(detuning)


def main():
    corner = spicekit.Corner()
    vdd = corner.vdd
    rig = injection.Rig(corner, STEP)
    tuning = injection.Tuning(rig)
    mid = tuning.mid
    up = round(mid + 0.1 * vdd, 6)

    # bands: a coarse mid-rail sweep, then each ratio's band, its neighbours, its vctrl
    # slope and the bands near the detuned periods, in one more batch
    tuning.measure([(c, mid) for c in (0, 21, 42, 63)], rig.sweep_stop, slow_ok=True)
    wanted, home = [], {}
    for ratio in RATIOS:
        code = tuning.code_for(T_REF / ratio)
        codes, periods = tuning.mid_periods()
        rough = injection.step_count(float(np.interp(code, codes, np.gradient(periods, codes))) * ratio / T_REF,
                                     ratio)
        home[ratio] = code
        wanted += [(c, mid) for c in (code - 1, code, code + 1) if 0 <= c <= 63] + [(code, up)]
        wanted += [(tuning.code_for(injection.period_for(AIM * d, ratio)), mid) for d in (-rough, rough, -FAR, FAR)]
    tuning.measure(wanted)

    # every ratio's band, step and vctrl slope, so an unreachable ratio fails before any start
    figures, plan = {}, {}
    for ratio in RATIOS:
        code0 = home[ratio]
        slope = tuning.slope(code0)
        step = tuning.step(code0)
        reach = injection.step_count(step, ratio)
        tuning.setting(T_REF / ratio, slope)
        plan[ratio] = slope, reach
        figures[f"step_pct_n{ratio}"] = step * 100
        figures[f"step_count_ps_n{ratio}"] = reach * 1e12
        print(f"# N = {ratio}: band {code0}, step {step * 100:.2f} %, one step plus one count "
              f"{reach * 1e12:.1f} ps, vctrl slope {slope:.3f} /V", file=sys.stderr)

    first_errors, count_errors, failures, slips = [], 0, 0, []
    timing = {"rise_before_fb": [], "fall_after_ref": [], "fall_after_fb": [], "enable": [], "late": []}
    lost_edges = fallback = None
    capture = {}
    for ratio in RATIOS:
        slope, reach = plan[ratio]
        offset, scale = None, 1.0
        known = []
        for tag, multiple, fixed, arrival, windows in STARTS[ratio]:
            detuning = fixed or multiple * reach
            name = f"n{ratio}_{tag}"
            lost = LOST_SPAN if ratio == 8 and tag == "on_time" else 0.0
            code, vctrl = tuning.setting(injection.period_for(AIM * detuning, ratio) / scale, slope)
            late = MARGIN * detuning
            run = start(rig, name, ratio, code, vctrl, arrival, windows, lost, late)
            if detuning and run.first and np.isfinite(run.first["detuning"]) and not hit(run, detuning):
                # the ring missed its detuning: correct by what this run's ring gave and rerun
                ratio_here = run.first["period"] / tuning.predicted(code, vctrl, slope)
                code, vctrl = tuning.setting(injection.period_for(AIM * detuning, ratio) / ratio_here, slope)
                run = start(rig, name + "_again", ratio, code, vctrl, arrival, windows, lost, late)

            records = run.records[:windows]
            first = records[0] if records else None
            if not detuning:
                if first is None or not np.isfinite(first["error"]) or not np.isfinite(first["detuning"]):
                    raise spicekit.BenchError(f"{name}: the start on time has no clean comparison")
                offset = first["error"] - first["detuning"]
                scale = first["period"] / tuning.predicted(code, vctrl, slope)
                figures[f"offset_ps_n{ratio}"] = offset * 1e12
                for record in records:
                    timing["rise_before_fb"].append(record["fb"][0] - record["open"])
                    timing["fall_after_ref"].append(record["close"] - record["ref"][0])
                    timing["fall_after_fb"].append(record["close"] - record["fb"][0])
                timing["enable"].append(run.enable)

            # the park-to-inject figures cover the starts on time and early; a late ring is
            # judged by its own verdict, because how late it can be is set by the ring
            if detuning <= 0:
                if first is None:
                    raise spicekit.BenchError(f"{name}: no comparison window closed")
                reference = first["detuning"] if np.isfinite(first["detuning"]) else detuning
                first_errors.append(abs(sw.detector_error(first) - reference))
                count_errors += sw.cycle_errors(records, ratio)

            if detuning:
                reasons = sw.start_verdict(records, windows, ratio, detuning, offset, margin=MARGIN)
                failures += bool(reasons)
                for reason in reasons:
                    print(f"# {name} fails: {reason}", file=sys.stderr)
                got = first["detuning"] if first else np.nan
                for record in records:
                    if np.isfinite(record["error"]) and np.isfinite(got):
                        slips.append(abs(record["error"] - got - offset))
                if detuning > 0 and not reasons:
                    timing["late"] += [r["close"] - r["fb"][0] for r in records]
                if detuning > 0:
                    late = got if np.isfinite(got) else AIM * detuning
                    known.append((late, not sw.capture_verdict(records, windows, ratio, offset)))
            else:
                known.append((first["detuning"], True))

            if lost:
                ref_stop = run.ref[-1]
                fb_rise = edges(run.wave, "fb", vdd)
                lost_edges = int(np.count_nonzero((fb_rise > ref_stop) & (fb_rise <= ref_stop + LOST_SPAN)))
                delays = sw.fallback_delays(run.windows, run.ref, ref_stop)
                if not delays.size:
                    raise spicekit.BenchError("no select window closed without a reference edge")
                fallback = float(delays.mean())

        # the latest late start that reads true, bracketed by the starts above
        arrival = next(entry[3] for entry in STARTS[ratio] if entry[0] == "late_step")
        capture[ratio] = late_capture(rig, ratio, lambda period, s=scale, k=slope: tuning.setting(period / s, k),
                                      offset, arrival, known)
        figures[f"late_capture_ps_n{ratio}"] = capture[ratio] * 1e12

    figures.update({
        "first_error_ps": max(first_errors) * 1e12,
        "count_errors": count_errors,
        "detuned_failures": failures,
        "detuned_worst_ps": max(slips) * 1e12 if slips else 0.0,
        "late_capture_ps": sw.capture_limit(capture) * 1e12,
        "lost_ref_edges": lost_edges,
        "fallback_ns": fallback * 1e9,
        "sel_rise_before_fb_ps": min(timing["rise_before_fb"]) * 1e12,
        "sel_fall_after_ref_ps": min(timing["fall_after_ref"]) * 1e12,
        "sel_fall_after_fb_ps": min(timing["fall_after_fb"]) * 1e12,
        "pfd_en_after_sel_ps": max(timing["enable"]) * 1e12,
    })
    if timing["late"]:
        figures["late_sel_fall_after_fb_ps"] = min(timing["late"]) * 1e12
    return figures


def shortest():
    """One start on time at N = 8 from park, then the reference lost for one fallback window."""
    corner = spicekit.Corner()
    vdd = corner.vdd
    rig = injection.Rig(corner, STEP)
    tuning = injection.Tuning(rig)
    mid = tuning.mid
    tuning.measure([(c, mid) for c in (0, 21, 42, 63)], rig.sweep_stop, slow_ok=True)
    code = tuning.code_for(T_REF / 8)
    tuning.measure([(c, mid) for c in (code - 1, code, code + 1) if 0 <= c <= 63])
    code, vctrl = tuning.setting(T_REF / 8, tuning.slope(code))
    run = start(rig, "n8_short", 8, code, vctrl, 0.8e-9, 1, lost=SHORT_SPAN)
    first = run.records[0]
    if not np.isfinite(first["error"]) or not np.isfinite(first["detuning"]):
        raise spicekit.BenchError("the start has no clean comparison")
    delays = sw.fallback_delays(run.windows, run.ref, run.ref[-1])
    if not delays.size:
        raise spicekit.BenchError("no select window closed without a reference edge")
    return {"first_error_ps": abs(first["error"] - first["detuning"]) * 1e12,
            "count_errors": sw.cycle_errors(run.records[:1], 8),
            "sel_rise_before_fb_ps": (first["fb"][0] - first["open"]) * 1e12,
            "sel_fall_after_ref_ps": (first["close"] - first["ref"][0]) * 1e12,
            "sel_fall_after_fb_ps": (first["close"] - first["fb"][0]) * 1e12,
            "pfd_en_after_sel_ps": run.enable * 1e12,
            "fallback_ns": float(delays.mean()) * 1e9}


if __name__ == "__main__":
    try:
        results = shortest() if sys.argv[1:] == ["--shortest"] else main()
    except (spicekit.BenchError, ValueError, OSError) as error:
        spicekit.fail(str(error))
    for key, value in results.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
