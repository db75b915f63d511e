"""Model figures from block measurements: ring table, pump charge, lock window, preset."""

import numpy as np
from scipy.optimize import minimize_scalar

from .params import BITS


def mean_period(edges, settle, periods):
    """Mean period over `periods` cycles after the first `settle` ones; ValueError if too few."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or np.any(~np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must increase")
    if edges.size < settle + periods + 1:
        raise ValueError(f"{edges.size} edges, {settle + periods + 1} needed")
    return float((edges[settle + periods] - edges[settle]) / periods)


def harmonic(t_low, t_high):
    """Mean period of a ring that spends equal time in two states of these periods."""
    t_low, t_high = np.asarray(t_low, dtype=float), np.asarray(t_high, dtype=float)
    if np.any(t_low <= 0) or np.any(t_high <= 0):
        raise ValueError("periods must be positive")
    return 2 * t_low * t_high / (t_low + t_high)


def band_weights(mid_periods):
    """Period each bit adds at mid-rail, from code 0 and the six single-bit codes."""
    codes = [0] + [1 << i for i in range(BITS)]
    missing = [c for c in codes if c not in mid_periods]
    if missing:
        raise ValueError(f"codes {missing} not measured at mid-rail")
    return [mid_periods[1 << i] - mid_periods[0] for i in range(BITS)]


def band_offset(weights, code):
    return sum(w for i, w in enumerate(weights) if code >> i & 1)


def ring_table(points, weights):
    """ring_vctrl, ring_base and ring_scale from (code, vctrl) -> period.

    At each voltage T = base + scale x(code) is fitted by least squares over the codes
    measured there, which must hold two different x. The scale is 1 where the weights
    were measured.
    """
    by_voltage = {}
    for (code, vctrl), period in points.items():
        by_voltage.setdefault(round(vctrl, 9), []).append((band_offset(weights, code), period))
    voltages, base, scale = [], [], []
    for vctrl in sorted(by_voltage):
        x, t = np.array(by_voltage[vctrl]).T
        if np.ptp(x) <= 0:
            raise ValueError(f"at {vctrl} V every measured code adds the same period")
        slope, intercept = np.polyfit(x, t, 1)
        voltages.append(vctrl)
        base.append(float(intercept))
        scale.append(float(slope))
    return voltages, base, scale


def charge_fit(errors, steps):
    """Pump gains and static offset from the vctrl step of each window.

    Fits step = -g (e + e_off) with g = late for e + e_off > 0 and early otherwise; the gains
    carry the circuit's sign (negative when a late fb pumps vctrl up).
    """
    e = np.asarray(errors, dtype=float)
    dv = np.asarray(steps, dtype=float)
    if e.ndim != 1 or e.shape != dv.shape or not np.all(np.isfinite(e) & np.isfinite(dv)):
        raise ValueError("errors and steps must be equal finite sequences")
    if np.sum(e > 0) < 2 or np.sum(e < 0) < 2:
        raise ValueError("two windows of each sign are needed")
    span = np.max(np.abs(e))

    def solve(e_off):
        shifted = e + e_off
        late = shifted > 0
        gains = []
        residual = 0.0
        for side in (late, ~late):
            if np.count_nonzero(side) == 0:
                gains.append(0.0)
                continue
            x = -shifted[side]
            g = float(np.dot(x, dv[side]) / np.dot(x, x)) if np.any(x) else 0.0
            gains.append(g)
            residual += float(np.sum((dv[side] - g * x) ** 2))
        return residual, gains

    best = minimize_scalar(lambda off: solve(off)[0], bounds=(-0.5 * span, 0.5 * span),
                           method="bounded", options={"xatol": span * 1e-6})
    _, (late, early) = solve(best.x)
    return late, early, float(best.x)


def window_edges(errors, far):
    """Smallest late and early errors that set far, each the middle of its bracket.

    ValueError if far never sets on a side or is not monotonic in the error.
    """
    e = np.asarray(errors, dtype=float)
    far = np.asarray(far, dtype=bool)
    if e.shape != far.shape or e.ndim != 1:
        raise ValueError("errors and far flags differ in shape")
    result = []
    for sign in (1, -1):
        pick = np.sign(e) == sign
        magnitude, flags = np.abs(e[pick]), far[pick]
        order = np.argsort(magnitude)
        magnitude, flags = magnitude[order], flags[order]
        if flags.size == 0 or not flags[-1]:
            raise ValueError(f"far never sets for {'late' if sign > 0 else 'early'} errors")
        first = int(np.argmax(flags))
        if not np.all(flags[first:]):
            raise ValueError("far is not monotonic in the error")
        below = magnitude[first - 1] if first else 0.0
        result.append(0.5 * (below + magnitude[first]))
    return tuple(result)


def preset_settling(times, vctrl, start, spans=6):
    """Final voltage and time constant of an exponential settling that begins at `start`.

    The final voltage is the last sample, so the trace must run on for `spans` time constants
    after the start; a shorter one reads short of the settled value and is refused.
    """
    t = np.asarray(times, dtype=float)
    v = np.asarray(vctrl, dtype=float)
    after = t >= start
    if np.count_nonzero(after) < 4:
        raise ValueError("too few samples after the preset starts")
    t, v = t[after], v[after]
    final = v[-1]
    gap = np.abs(v - final)
    use = (gap > 0.05 * gap[0]) & (gap < 0.95 * gap[0])
    if np.count_nonzero(use) < 3:
        raise ValueError("the preset settling is not resolved")
    slope = np.polyfit(t[use], np.log(gap[use]), 1)[0]
    if slope >= 0:
        raise ValueError("vctrl does not settle under preset")
    tau = -1.0 / slope
    if t[-1] - start < spans * tau:
        raise ValueError(f"the preset trace ends {(t[-1] - start) / tau:.1f} time constants "
                         f"after the start, {spans} needed")
    return float(final), float(tau)


def reach(vctrl, current, fraction=0.01):
    """Outermost voltage, counted from mid-rail, where the current still exceeds `fraction` of its mid value."""
    v = np.asarray(vctrl, dtype=float)
    i = np.asarray(current, dtype=float)
    middle = int(np.argmin(np.abs(v - 0.5 * (v[0] + v[-1]))))
    if i[middle] <= 0:
        raise ValueError("no current at mid-rail")
    strong = i >= fraction * i[middle]
    low, high = middle, middle
    while low > 0 and strong[low - 1]:
        low -= 1
    while high < v.size - 1 and strong[high + 1]:
        high += 1
    return float(v[low]), float(v[high])

