"""Select windows, ring cycles and comparison errors from the edges of an injection run."""

import numpy as np

T_REF = 2e-9


def _edges(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name} does not increase")
    return x


def windows(sel_rise, sel_fall):
    """(open, close) of every complete sel-high window, the window open at the start included.

    A sel fall with no rise before it closes a window that was open when the run began;
    its open time is NaN."""
    sel_rise = _edges(sel_rise, "sel rises")
    sel_fall = _edges(sel_fall, "sel falls")
    found = []
    if sel_fall.size and (not sel_rise.size or sel_fall[0] < sel_rise[0]):
        found.append((np.nan, sel_fall[0]))
    for start in sel_rise:
        later = sel_fall[sel_fall > start]
        if not later.size:
            break
        if found and found[-1][1] >= later[0]:
            raise ValueError("sel rises twice without a fall")
        found.append((start, later[0]))
    return found


def first_injection(window_list, ref_rise, reach=0.3e-9):
    """Reference edge that closes the park window: the last one before its close, within reach."""
    ref_rise = _edges(ref_rise, "reference rises")
    if not window_list:
        raise ValueError("no sel window")
    close = window_list[0][1]
    before = ref_rise[ref_rise < close]
    if not before.size or close - before[-1] > reach:
        raise ValueError("the park window did not end on a reference edge")
    return float(before[-1])


def compare(window_list, ref_rise, fb_rise, ratio, after):
    """One record per window that opens after a time, normally the close of the park window.

    Each holds the window, the reference and fb edges inside it, the error t_fb - t_ref
    (NaN unless exactly one of each), the number of fb edges in the cycle that ends in it,
    the ring's own period from that cycle and the detuning N * period - T_ref it gives."""
    ref_rise = _edges(ref_rise, "reference rises")
    fb_rise = _edges(fb_rise, "fb rises")
    if ratio not in (6, 7, 8):
        raise ValueError(f"ratio must be 6, 7 or 8, not {ratio!r}")
    records = []
    previous = after
    for start, stop in window_list:
        if not start > after:
            continue
        refs = ref_rise[(ref_rise > start) & (ref_rise < stop)]
        fbs = fb_rise[(fb_rise > start) & (fb_rise < stop)]
        cycle = fb_rise[(fb_rise > previous) & (fb_rise < stop)]
        error = fbs[0] - refs[0] if refs.size == 1 and fbs.size == 1 else np.nan

        # the ring's own period, from the edges between the injected one and the window
        free = cycle[cycle < start]
        period = float(np.diff(free).mean()) if free.size >= 3 else np.nan
        records.append({"open": start, "close": stop, "ref": refs, "fb": fbs,
                        "error": error, "cycle_edges": int(cycle.size), "period": period,
                        "detuning": ratio * period - T_REF})
        previous = stop
    return records


def detector_error(record):
    """What the detector reads in a window: t_fb - t_ref with both edges, else the one-sided
    pulse from the lone edge to the window's close (positive for a lone reference edge)."""
    refs, fbs = record["ref"], record["fb"]
    if refs.size and fbs.size:
        return float(fbs[0] - refs[0])
    if refs.size:
        return float(record["close"] - refs[0])
    if fbs.size:
        return float(fbs[0] - record["close"])
    return 0.0


def cycle_errors(records, ratio):
    """Cycles that do not hold exactly N fb edges up to and including their window."""
    return sum(1 for record in records if record["cycle_edges"] != ratio)


def start_verdict(records, windows, ratio, target, offset, tolerance=5e-12, margin=1.25):
    """Why a detuned start fails, or an empty list when it passes.

    All the windows asked for must close, each holding one reference and one fb edge, every
    cycle must hold N fb edges, the ring's detuning must reach the target without passing
    margin times it, and every error less the detuning must stay within tolerance of the
    offset of the start without detuning."""
    if not records:
        return ["no comparison window"]
    reasons = []
    if len(records) < windows:
        reasons.append(f"{len(records)} of {windows} windows closed")
    for k, record in enumerate(records, 1):
        if record["ref"].size != 1 or record["fb"].size != 1:
            reasons.append(f"window {k} holds {record['ref'].size} reference and {record['fb'].size} fb edges")
        if record["cycle_edges"] != ratio:
            reasons.append(f"cycle {k} holds {record['cycle_edges']} fb edges")
    detuning = records[0]["detuning"]
    if not np.isfinite(detuning):
        reasons.append("too few ring edges to measure the detuning")
    elif not abs(target) <= abs(detuning) <= margin * abs(target) or np.sign(detuning) != np.sign(target):
        reasons.append(f"detuning {detuning * 1e12:.1f} ps against a target of {target * 1e12:.1f} ps")
    for k, record in enumerate(records, 1):
        if np.isfinite(record["error"]) and np.isfinite(detuning):
            slip = record["error"] - detuning - offset
            if abs(slip) > tolerance:
                reasons.append(f"window {k} reads {record['error'] * 1e12:.1f} ps, "
                               f"{slip * 1e12:+.1f} ps off the detuning and offset")
    return reasons


def fallback_delays(window_list, ref_rise, after):
    """Length of each window after a time that holds no reference edge."""
    ref_rise = _edges(ref_rise, "reference rises")
    delays = []
    for start, stop in window_list:
        if np.isfinite(start) and start > after and not np.any((ref_rise > start) & (ref_rise < stop)):
            delays.append(stop - start)
    return np.array(delays)


def fall_skew(out_fall, sel_high, ref_rise, fb_rise, reach=100e-12):
    """Mean out fall delay after an injected reference edge less that after a ring fb edge.

    `sel_high` tells for each out fall whether the mux was selecting the reference. Each
    delay runs from the last edge of the selected input within `reach` before the fall."""
    out_fall = _edges(out_fall, "out falls")
    ref_rise = _edges(ref_rise, "reference rises")
    fb_rise = _edges(fb_rise, "fb rises")
    sel_high = np.asarray(sel_high, dtype=bool)
    if sel_high.shape != out_fall.shape:
        raise ValueError("one sel level is needed for each out fall")
    delays = {True: [], False: []}
    for t_out, injected in zip(out_fall, sel_high):
        source = ref_rise if injected else fb_rise
        before = source[(source < t_out) & (source > t_out - reach)]
        if before.size:
            delays[bool(injected)].append(t_out - before[-1])
    if len(delays[True]) < 2 or len(delays[False]) < 5:
        raise ValueError(f"{len(delays[True])} injected and {len(delays[False])} ring falls of out found")
    return float(np.mean(delays[True]) - np.mean(delays[False])), len(delays[True]), len(delays[False])


def least_level(t, out, sel_rise, ref_start, after=0.0, rising=False):
    """Lowest out level between each sel rise after a time and the next start of a reference edge.

    With `rising`, out may still be rising on the ring's own edge when sel rises, so each
    window gives its highest level less the deepest fall from a running maximum: a clean
    rise reads as its top, a dip as the level it dips to."""
    t = _edges(t, "time")
    out = np.asarray(out, dtype=float)
    if out.shape != t.shape:
        raise ValueError("out and time differ in shape")
    ref_start = _edges(ref_start, "reference starts")
    levels = []
    for t_sel in _edges(sel_rise, "sel rises"):
        ends = ref_start[ref_start > t_sel]
        if t_sel < after or not ends.size:
            continue
        inside = out[(t >= t_sel) & (t <= ends[0])]
        if not inside.size:
            continue
        if rising:
            drop = np.max(np.maximum.accumulate(inside) - inside)
            levels.append(inside.max() - drop)
        else:
            levels.append(inside.min())
    if not levels:
        raise ValueError("no sel rise is followed by a reference edge")
    return float(min(levels)), len(levels)


def capture_verdict(records, windows, ratio, offset, tolerance=5e-12):
    """Why a late start fails, judged against the detuning its own ring gave, or an empty list."""
    if not records:
        return ["no comparison window"]
    return start_verdict(records, windows, ratio, records[0]["detuning"], offset, tolerance, margin=1.0)


def late_bisection(probe, low, high, runs):
    """Latest late start that reads true, from `runs` probes between `low` and `high`.

    `probe(aim)` runs a start aimed `aim` late and returns (late, ok): how late its ring came
    (NaN when it gave no detuning to measure) and whether its windows read true. `low` is a
    start that has read true and `high` one taken to fail. Each probe aims halfway between
    the latest start that read true and the earliest later one that did not. Returns that
    latest start and every probe as (aim, late, ok)."""
    if runs < 1 or not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise ValueError(f"no bisection from {low!r} to {high!r} in {runs!r} runs")
    passed, failed, probes = [low], [high], []
    for _ in range(runs):
        best = max(passed)
        above = [late for late in failed if late > best]
        ceiling = min(above) if above else best + (high - low) / 2
        aim = (best + ceiling) / 2
        late, ok = probe(aim)
        late = float(late)
        if ok and not np.isfinite(late):
            raise ValueError(f"a start aimed {aim * 1e12:.1f} ps late read true with no detuning")
        (passed if ok else failed).append(late if np.isfinite(late) else aim)
        probes.append((aim, late, bool(ok)))
    return max(passed), probes


def capture_limit(by_ratio):
    """The smaller capture limit of N = 6 and 8."""
    if sorted(by_ratio) != [6, 8]:
        raise ValueError(f"capture limits of N = 6 and 8 are needed, not of {sorted(by_ratio)}")
    values = [float(by_ratio[ratio]) for ratio in (6, 8)]
    if not all(np.isfinite(values)):
        raise ValueError(f"a capture limit is not a number: {values}")
    return min(values)
