"""Edge-by-edge timing differences between two edge trains, for the supply-ripple bench."""

import math

import numpy as np


def _train(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array of times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} does not increase")
    return edges


def _span(start, stop):
    start, stop = float(start), float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"the span {start!r} to {stop!r} is empty")
    return start, stop


def cycle(edges, start, period):
    """Edges in the cycle [start, start + period), as times after its start."""
    edges = _train(edges, "edges")
    start, stop = _span(start, start + period)
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size == 0:
        raise ValueError(f"no edge in the cycle from {start:.6g}")
    return inside - start


def periodicity(edges, start, period, cycles):
    """Largest change of any edge between consecutive cycles of `period` from `start`.

    Every cycle must hold the same number of edges."""
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 2:
        raise ValueError(f"at least two cycles are needed, not {cycles!r}")
    shapes = [cycle(edges, start + k * period, period) for k in range(int(cycles))]
    counts = {s.size for s in shapes}
    if len(counts) != 1:
        raise ValueError(f"the cycles hold {sorted(counts)} edges")
    return float(max(np.max(np.abs(b - a)) for a, b in zip(shapes, shapes[1:])))


def repeat(shape, start, period, cycles):
    """An edge train that repeats `shape` (times after a cycle's start) for `cycles` cycles."""
    shape = _train(shape, "shape")
    if shape.size == 0 or shape[0] < 0 or shape[-1] >= period:
        raise ValueError("the shape must lie inside one period")
    return np.concatenate([start + k * period + shape for k in range(int(cycles))])


def differences(edges, reference, start, stop):
    """Edge-by-edge difference of `edges` against `reference` over [start, stop].

    Both ends move to the middle of the reference gap that holds them, so an edge shifted a
    little never falls out on one side only. The two trains must hold the same number of
    edges there and each edge must lie within a quarter of the smallest reference gap of
    its partner; anything else is a missing or extra edge."""
    edges = _train(edges, "edges")
    reference = _train(reference, "reference")
    start, stop = _span(start, stop)
    if reference.size < 2 or start < reference[0] or stop > reference[-1]:
        raise ValueError("the reference train does not cover the span")

    def mid_gap(t):
        k = np.searchsorted(reference, t)
        k = min(max(k, 1), reference.size - 1)
        return 0.5 * (reference[k - 1] + reference[k])

    start, stop = mid_gap(start), mid_gap(stop)
    ours = edges[(edges >= start) & (edges < stop)]
    theirs = reference[(reference >= start) & (reference < stop)]
    if theirs.size == 0:
        raise ValueError("no reference edge in the span")
    if ours.size != theirs.size:
        raise ValueError(f"{ours.size} edges against {theirs.size} in the reference train")
    diff = ours - theirs
    gap = np.min(np.diff(theirs)) if theirs.size > 1 else np.inf
    worst = np.max(np.abs(diff))
    if worst >= gap / 4:
        raise ValueError(f"an edge lies {worst:.4g} from its partner, a quarter gap or more: "
                         f"a missing or extra edge")
    return diff


def peak_to_peak(diff):
    diff = np.asarray(diff, dtype=float)
    if diff.ndim != 1 or diff.size < 2:
        raise ValueError("a peak-to-peak needs two or more differences")
    if not np.all(np.isfinite(diff)):
        raise ValueError("differences hold NaN or infinity")
    return float(diff.max() - diff.min())


def worst(figures):
    """(key, value) of the largest figure in a mapping; any figure that is not a finite number fails."""
    if not figures:
        raise ValueError("no figures")
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise ValueError(f"figure {key!r} is {value!r}")
    key = max(figures, key=lambda k: figures[k])
    return key, float(figures[key])


def tone_pp(t, v, start, stop, hz):
    """Peak-to-peak of the component of v at hz over [start, stop], which must hold a whole
    number of its periods."""
    t = _train(t, "time")
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise ValueError("values must be finite and match the times")
    start, stop = _span(start, stop)
    if start < t[0] or stop > t[-1]:
        raise ValueError("the waveform does not cover the span")
    periods = (stop - start) * hz
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"the span holds {periods:.4g} periods, not a whole number")
    grid = np.linspace(start, stop, 200 * int(round(periods)) + 1)[:-1]
    sample = np.interp(grid, t, v)
    phase = 2 * np.pi * hz * grid
    return float(4 * np.hypot(np.mean(sample * np.sin(phase)), np.mean(sample * np.cos(phase))))
