"""Edges, periods and loop figures from simulated waveforms."""

import math

import numpy as np


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def _times(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} holds NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name} does not increase")
    return x


def _number(x, name):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {x!r}")
    if not math.isfinite(x):
        raise ValueError(f"{name} must be finite")
    return x


def _count(n, name, least):
    if isinstance(n, bool) or int(n) != n or n < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, not {n!r}")
    return int(n)


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _series(t, v)
    level = _number(level, "level")
    above = v >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) * (t[idx + 1] - t[idx]) / (v1 - v0)


def frequency(t, v, level, skip=2):
    """Mean frequency from rising crossings, dropping the first `skip` of them."""
    skip = _count(skip, "skip", 0)
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} usable rising edges")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def window_errors(t, ref, fb, sel, level):
    """Phase error t_fb - t_ref in every complete select window.

    Returns the window times (the reference edge, or the window's start when
    the reference has no edge in it) and the errors, NaN where an edge is missing.
    """
    t, ref = _series(t, ref)
    _, fb = _series(t, fb)
    _, sel = _series(t, sel)

    opens = crossings(t, sel, level, "rise")
    closes = crossings(t, sel, level, "fall")
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = crossings(t, fb, level, "rise")

    # Pair each opening with the next closing
    times, errors = [], []
    for start in opens:
        later = closes[closes > start]
        if later.size == 0:
            break
        stop = later[0]
        ref_in = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
        fb_in = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
        if ref_in.size and fb_in.size:
            errors.append(fb_in[0] - ref_in[0])
        else:
            errors.append(np.nan)
        times.append(ref_in[0] if ref_in.size else start)

    if not times:
        raise ValueError("no complete select window")
    return np.array(times), np.array(errors)


def window_step(t, v, sel, level, at, before=20e-12, after=0.3e-9):
    """How far v moved over the select window that holds time `at`: from `before` ahead of
    sel's rise to `after` past its fall."""
    t, v = _series(t, v)
    _, sel = _series(t, sel)
    at = _number(at, "at")
    opens = crossings(t, sel, level, "rise")
    closes = crossings(t, sel, level, "fall")
    opened = opens[opens <= at]
    if opened.size == 0:
        raise ValueError("no select window opens before the given time")
    start = opened[-1]
    closed = closes[closes > start]
    if closed.size == 0 or closed[0] < at:
        raise ValueError("the select window holding the given time does not close")
    t0, t1 = start - before, closed[0] + after
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError("the run does not cover the window and its margins")
    return float(np.interp(t1, t, v) - np.interp(t0, t, v))


def lock_time(t_windows, errors, tolerance=2e-12, tail=10, hold=20):
    """Time from which every error stays within tolerance of the settled error.

    Returns None when the run never settles, is too short to judge, or has
    fewer than `hold` cycles after the lock point.
    """
    t_windows = _times(t_windows, "window times")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != t_windows.shape:
        raise ValueError("window times and errors differ in shape")
    if errors.size == 0:
        raise ValueError("no windows")
    if np.any(np.isinf(errors)):
        raise ValueError("errors hold infinity")
    tolerance = _number(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    tail = _count(tail, "tail", 1)
    hold = _count(hold, "hold", 0)

    if errors.size < tail + hold + 1:
        return None
    last = errors[-tail:]
    if np.any(np.isnan(last)):
        return None
    settled = last.mean()

    # NaN compares false, so a missing edge counts as outside
    outside = np.nonzero(~(np.abs(errors - settled) <= tolerance))[0]
    k = outside[-1] + 1 if outside.size else 0
    if errors.size - 1 - k < hold:
        return None
    return float(t_windows[k])


def held_lock(t_windows, errors, covered, bound, tolerance=2e-12, tail=10, hold=20):
    """lock_time for a run that stops to look now and then: (lock time, done).

    The run is done once the lock point has `hold` windows after it, or, without one, once it
    covers the time `bound`."""
    covered = _number(covered, "covered")
    bound = _number(bound, "bound")
    lock = lock_time(t_windows, errors, tolerance, tail, hold)
    if lock is not None:
        return lock, True
    return None, covered >= bound


def dropout_recovery(t_windows, errors, t_drop, period, window=16e-12, hold=4, cycles=16):
    """Windows after one missing reference edge until the error stays within `window` of its
    level before: (recovery, worst distance, done).

    The level before is the mean of the last three windows ahead of the missing edge. A missing
    window counts as outside. The recovery counts once `hold` windows after it are inside and
    one reference period apart (a loop thrown out of step gives longer gaps), all within the first
    `cycles` windows; past those it is None and the run is done."""
    t_windows = _times(t_windows, "window times")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != t_windows.shape:
        raise ValueError("window times and errors differ in shape")
    t_drop = _number(t_drop, "t_drop")
    period = _number(period, "period")
    window = _number(window, "window")
    if period <= 0 or window <= 0:
        raise ValueError("period and window must be positive")
    hold = _count(hold, "hold", 1)
    cycles = _count(cycles, "cycles", hold + 1)

    early = t_windows < t_drop - period / 2
    before = errors[early][-3:]
    if before.size < 3 or not np.all(np.isfinite(before)):
        raise ValueError("the windows before the missing reference edge are incomplete")
    level = before.mean()
    after = errors[~early][:cycles]
    t_after = t_windows[~early][:cycles]
    if after.size == 0:
        return None, None, False
    distance = np.abs(after - level)
    worst = float(np.nanmax(distance)) if np.any(np.isfinite(distance)) else math.inf
    outside = np.nonzero(~(distance <= window))[0]
    start = int(outside[-1] + 1) if outside.size else 0
    gaps = np.diff(t_after[start:])
    in_step = np.all(np.abs(gaps - period) <= 0.1 * period)
    if after.size - start >= hold and in_step:
        return start, worst, True
    return None, worst, after.size >= cycles


def injected_error(t_edges, t_ref, cycles=10):
    """Mean injected period minus mean of the other periods, in seconds."""
    t_edges = _times(t_edges, "output edges")
    t_ref = _times(t_ref, "reference edges")
    cycles = _count(cycles, "cycles", 1)
    if t_edges.size < 2 or t_ref.size < 2:
        raise ValueError("too few edges")

    # Usable references have an output edge before them and a full cycle after
    usable = [i for i in range(t_ref.size - 1)
              if t_edges[0] < t_ref[i] and t_edges[-1] > t_ref[i + 1]]
    if len(usable) < cycles:
        raise ValueError(f"only {len(usable)} usable reference cycles, {cycles} needed")
    injected = np.searchsorted(t_edges, t_ref[usable[-cycles:]], side="right")
    if np.any(np.diff(injected) <= 0):
        raise ValueError("two reference edges share one injected edge")

    periods = np.diff(t_edges)
    inside = np.zeros(periods.size, dtype=bool)
    inside[injected[0]:injected[-1]] = True
    inside[injected - 1] = False
    if not np.any(inside):
        raise ValueError("no periods between injected edges")
    return float(periods[injected - 1].mean() - periods[inside].mean())


def control_moves(t, clk, inputs, outputs, level, window, start=None):
    """Each move of a control at the core's input that a clk rising edge launched, with its
    retimed copy: a list of (name, launch, t_in, t_out), and the count of moves after the first
    clk edge that no edge launched (the watchdog's clear of cp_en).

    A move within `window` after a clk rising edge was launched by it, and its copy is the
    output's first crossing the same way after it. Moves before the first clk edge are the
    power-up's and are left out, and so are clk edges before `start`, when the reference has not
    yet run (the divider's output can cross mid-swing while the supply ramps)."""
    t, clk = _series(t, clk)
    level = _number(level, "level")
    window = _number(window, "window")
    if window <= 0:
        raise ValueError("window must be positive")
    if not inputs or set(inputs) != set(outputs):
        raise ValueError("inputs and outputs must name the same controls")
    launches = crossings(t, clk, level, "rise")
    if start is not None:
        launches = launches[launches > _number(start, "start")]
    if launches.size == 0:
        raise ValueError("clk never rose")
    moves, unlaunched = [], 0
    for name in sorted(inputs):
        for edge in ("rise", "fall"):
            copies = crossings(t, outputs[name], level, edge)
            for t_in in crossings(t, inputs[name], level, edge):
                if t_in <= launches[0]:
                    continue
                launch = launches[launches < t_in][-1]
                if t_in - launch > window:
                    unlaunched += 1
                    continue
                later = copies[copies > t_in]
                if later.size == 0:
                    raise ValueError(f"{name} moved at {t_in:.4g} s and its retimed copy never followed")
                moves.append((name, float(launch), float(t_in), float(later[0])))
    return moves, unlaunched


def control_skew(moves):
    """Largest spread of the retimed copies of the moves that one clk edge launched."""
    groups = {}
    for _, launch, _, t_out in moves:
        groups.setdefault(launch, []).append(t_out)
    spreads = [max(times) - min(times) for times in groups.values() if len(times) > 1]
    if not spreads:
        raise ValueError("no clk edge launched two controls")
    return float(max(spreads))


def control_delays(moves, ref_falls):
    """Time of each retimed copy after the first reference falling edge after its launch."""
    ref_falls = _times(ref_falls, "reference falling edges")
    if not moves:
        raise ValueError("no control moves")
    delays = []
    for name, launch, _, t_out in moves:
        after = ref_falls[ref_falls > launch]
        if after.size == 0:
            raise ValueError(f"no reference falling edge after the launch of {name}")
        delays.append(t_out - after[0])
    return np.array(delays)


def hold_margin(moves, closes):
    """Least time from a latch's closing edge to a launched move at its input."""
    closes = _times(closes, "closing edges")
    if not moves:
        raise ValueError("no control moves")
    margins = []
    for name, _, t_in, _ in moves:
        before = closes[closes < t_in]
        if before.size == 0:
            raise ValueError(f"no closing edge before {name} moved")
        margins.append(t_in - before[-1])
    return float(min(margins))


def mean_power(t, current, vdd, t_start, t_stop):
    """Mean of vdd * current over [t_start, t_stop], trapezoidal.

    The current is positive when drawn from the supply. An ngspice source
    current has the opposite sign, so negate it before the call.
    """
    t, current = _series(t, current)
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError("power window is empty or reversed")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError("power window lies outside the data")

    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inner], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, current)], current[inner],
                             [np.interp(t_stop, t, current)]))
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(vdd * charge / (t_stop - t_start))


def loop_gain(errors, tail=10, floor=3e-12):
    """Loop gain G from the decay e[k+1] - e_inf = (1 - G) (e[k] - e_inf).

    e_inf is fitted together with G, so a run that has not quite settled still gives
    the right gain; pairs within `floor` of e_inf are left out as noise."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError("errors must be a 1-D array")
    if np.any(np.isinf(errors)):
        raise ValueError("errors hold infinity")
    tail = _count(tail, "tail", 1)
    floor = _number(floor, "floor")
    if floor < 0:
        raise ValueError("floor must not be negative")
    if errors.size < tail + 1:
        raise ValueError(f"only {errors.size} errors")
    if np.any(np.isnan(errors[-tail:])):
        raise ValueError("settled errors hold NaN")

    x, y = errors[:-1], errors[1:]
    valid = np.isfinite(x) & np.isfinite(y)
    x, y = x[valid], y[valid]
    settled = None
    for _ in range(2):
        if settled is None:
            keep = np.ones(x.size, dtype=bool)
        else:
            keep = np.abs(x - settled) > floor
        if np.count_nonzero(keep) < 3 or np.ptp(x[keep]) <= floor:
            raise ValueError(f"only {np.count_nonzero(keep)} cycles above the floor")
        slope, offset = np.polyfit(x[keep], y[keep], 1)
        if slope == 1:
            raise ValueError("errors do not decay")
        settled = offset / (1 - slope)
    return float(1.0 - slope)


def decay_start(errors, settled, floor=3e-12, tolerance=0.5e-12):
    """First window of the decay: the one after the last window whose distance to `settled` grew
    (by more than `tolerance`, while still beyond `floor`).

    The first windows after park and the first injection carry a one-time disturbance of the
    ring, so the error can jump away from its settled level once before it decays; G is the
    decay's own, so the fit starts after it. A missing window counts as a growth."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError("errors must be a 1-D array")
    settled = _number(settled, "settled")
    distance = np.abs(errors - settled)
    start = 0
    for k in range(1, errors.size):
        if not np.isfinite(distance[k]) or not np.isfinite(distance[k - 1]):
            start = k + 1 if not np.isfinite(distance[k]) else k
        elif distance[k] > floor and distance[k] > distance[k - 1] + tolerance:
            start = k
    return min(start, errors.size)


def settling_baseline(samples, count, noise=0.02, floor=0.0):
    """The level `samples` settle to, carried on for `count` more samples.

    Fits v[k] = a + b r^k to equally spaced samples (r from the ratio of successive steps,
    then a and b by least squares) and returns a + b r^k for the `count` samples after them.
    Steps under `noise` of the largest one, or under `floor`, are the simulator's noise on a
    settled level and take no part in the fit of r. Samples that do not move give their mean;
    significant steps that change sign, or that grow, are no settling and raise ValueError."""
    v = np.asarray(samples, dtype=float)
    count = _count(count, "count", 1)
    floor = _number(floor, "floor")
    if v.ndim != 1 or v.size < 4 or not np.all(np.isfinite(v)):
        raise ValueError("at least four finite samples are needed")
    if floor < 0:
        raise ValueError("floor must not be negative")
    steps = np.diff(v)
    largest = np.abs(steps).max()
    if largest == 0 or largest <= max(1e-6 * max(abs(v).max(), 1e-12), floor):
        return np.full(count, v.mean())
    significant = np.abs(steps) > max(noise * largest, floor)
    index = np.nonzero(significant)[0]
    signs = np.sign(steps[index])
    if not np.all(signs == signs[0]):
        raise ValueError("the samples do not settle one way")
    if index.size < 2:
        return np.full(count, v[index[-1] + 1:].mean() if index[-1] + 1 < v.size else v[-1])
    r = float(np.exp(np.polyfit(index, np.log(np.abs(steps[index])), 1)[0]))
    if not 0 < r < 1:
        raise ValueError(f"the samples do not settle (step ratio {r:.3f})")
    k = np.arange(v.size)
    design = np.column_stack([np.ones(v.size), r ** k])
    (a, b), *_ = np.linalg.lstsq(design, v, rcond=None)
    ahead = np.arange(v.size, v.size + count)
    return a + b * r ** ahead


def drift_baseline(before, after, tail, floor=0.0, tolerance=0.0, last=3, ratio=3.0):
    """vctrl's own trajectory under the samples `after` a disturbance, from the samples `before`
    it and the last `tail` samples after it, where the disturbance has died out.

    Where what the samples before settle to (settling_baseline) meets the tail within
    `tolerance`, that is the baseline. Otherwise a drift that the last `last` samples before already show, and that the tail continues the
    same way at no more than `ratio` times or less than 1/`ratio` of that rate, is followed by a
    straight line fitted to those samples and the tail. Where the samples before still settle
    (their last steps shrink) and the tail departs from that settling, a straight line from the
    disturbance through the tail's departure is added to it, if no steeper than `ratio` times
    the last step before. Where the samples before show no drift
    that would move the level by more than `floor` up to the tail, a level that differs in the
    tail is the disturbance's own, so the baseline is what the samples before settle to. A tail
    that moves against the drift or far off its rate raises ValueError."""
    v = np.asarray(before, dtype=float)
    w = np.asarray(after, dtype=float)
    last = _count(last, "last", 2)
    tail = _count(tail, "tail", 2)
    floor = _number(floor, "floor")
    tolerance = _number(tolerance, "tolerance")
    ratio = _number(ratio, "ratio")
    if v.ndim != 1 or v.size < max(4, last) or not np.all(np.isfinite(v)):
        raise ValueError(f"at least {max(4, last)} finite samples are needed before")
    if w.ndim != 1 or w.size <= tail or not np.all(np.isfinite(w)):
        raise ValueError(f"more than {tail} finite samples are needed after")
    if floor < 0 or tolerance < 0:
        raise ValueError("floor and tolerance must not be negative")
    if not ratio >= 1:
        raise ValueError("ratio must be at least 1")

    # a steady drift is no settling, and only the line below can follow it
    try:
        held = settling_baseline(v, w.size, floor=floor)
    except ValueError:
        held = None
    if held is not None and np.abs(w[-tail:] - held[-tail:]).max() <= tolerance:
        return held

    # A settling that turns over, as the twin runs without the step showed at ff: the settling
    # fit, and from the disturbance on a straight line through the tail's departure from it, no
    # steeper than `ratio` times the last step before.
    steps = np.abs(np.diff(v[-last - 1:]))
    if held is not None and steps[-1] < 0.9 * steps[0]:
        k_after = np.arange(1, w.size + 1)
        gap = w[-tail:] - held[-tail:]
        ramp = float(np.dot(gap, k_after[-tail:]) / np.dot(k_after[-tail:], k_after[-tail:]))
        if abs(ramp) > ratio * steps[-1]:
            raise ValueError(f"the level after departs {ramp:.3g} a sample from the settling before, "
                             f"whose last step is {steps[-1]:.3g}, which is no continued drift")
        return held + ramp * k_after

    # drift before, carried to the middle of the tail
    k_before = np.arange(-last, 0)
    k_tail = np.arange(w.size - tail, w.size)
    slope_before = np.polyfit(k_before, v[-last:], 1)[0]
    if abs(slope_before) * (k_tail.mean() + 1) <= floor:
        if held is None:
            raise ValueError("the samples before neither settle nor drift")
        return held

    k = np.concatenate([k_before, k_tail])
    slope, level = np.polyfit(k, np.concatenate([v[-last:], w[-tail:]]), 1)
    if slope * slope_before <= 0 or not 1 / ratio <= slope / slope_before <= ratio:
        raise ValueError(f"the level after moves {slope:.3g} a sample against {slope_before:.3g} "
                         "before, which is no continued drift")
    return level + slope * np.arange(w.size)


def settling_start(samples, floor=0.0):
    """Index from which the steps of `samples` keep one sign: the start of the settling that
    the last samples belong to. Steps under `floor` take either sign."""
    v = np.asarray(samples, dtype=float)
    floor = _number(floor, "floor")
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("at least two finite samples are needed")
    if floor < 0:
        raise ValueError("floor must not be negative")
    steps = np.diff(v)
    signs = np.where(np.abs(steps) > floor, np.sign(steps), 0.0)
    last = signs[np.nonzero(signs)[0][-1]] if np.any(signs) else 0.0
    against = np.nonzero(signs == -last)[0] if last else np.array([], dtype=int)
    return int(against[-1] + 1) if against.size else 0


def bandwidth_hz(G, f_ref=500e6):
    """-3 dB frequency of H(z) = G z^-1 / (1 - (1 - G) z^-1)."""
    G = _number(G, "G")
    f_ref = _number(f_ref, "f_ref")
    if not 0 < G < 2:
        raise ValueError(f"loop gain {G} is not stable")
    if f_ref <= 0:
        raise ValueError("f_ref must be positive")

    # |H| = 1/sqrt(2) where sin(wT/2) = G / (2 sqrt(1 - G)). Above G = 2 (sqrt(2) - 1)
    # the response stays above -3 dB up to f_ref / 2, so there is no bandwidth to give.
    s = G / (2.0 * math.sqrt(1.0 - G)) if G < 1 else math.inf
    if s > 1:
        raise ValueError(f"loop gain {G} has no -3 dB point below f_ref / 2")
    return float(f_ref * math.asin(s) / math.pi)
