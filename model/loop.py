"""The sampled loop: one reference cycle at a time."""

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

RATIOS = (6, 7, 8)


@dataclass
class Cycle:
    error: float | None     # fb - ref at the detector, None where no comparison was made
    far: bool               # the detector's lock-window flag for this reference cycle
    ring_cycles: float      # ring periods in this reference slot
    lost: bool = False      # fb came later than the capture limit, so error went uncorrected


class Curve:
    """Monotone cubic through measured points, continued as a straight line past the ends."""

    def __init__(self, xs, ys):
        self.xs = np.asarray(xs, dtype=float)
        self.ys = np.asarray(ys, dtype=float)
        if self.xs.size == 2:
            slope = (self.ys[1] - self.ys[0]) / (self.xs[1] - self.xs[0])
            self.spline = None
            self.slopes = (slope, slope)
        else:
            self.spline = PchipInterpolator(self.xs, self.ys, extrapolate=False)
            derivative = self.spline.derivative()
            self.slopes = (float(derivative(self.xs[0])), float(derivative(self.xs[-1])))

    def __call__(self, x, derivative=False):
        x = float(x)
        if x <= self.xs[0]:
            return self.slopes[0] if derivative else self.ys[0] + self.slopes[0] * (x - self.xs[0])
        if x >= self.xs[-1]:
            return self.slopes[1] if derivative else self.ys[-1] + self.slopes[1] * (x - self.xs[-1])
        if self.spline is None:
            return self.slopes[0] if derivative else float(np.interp(x, self.xs, self.ys))
        return float(self.spline(x, 1 if derivative else 0))


@lru_cache(maxsize=64)
def _curve(xs, ys):
    return Curve(xs, ys)


def band_offset(params, band):
    """x(b): the period the set bits add at mid-rail."""
    if isinstance(band, bool) or int(band) != band or not 0 <= band < 64:
        raise ValueError(f"band {band!r} is not a code from 0 to 63")
    band = int(band)
    return sum(w for i, w in enumerate(params.band_weight) if band >> i & 1)


def ring_period(params, band, vctrl):
    """Free-running ring period T(b, v) in seconds."""
    return _ring(params, band, vctrl, derivative=False)


def ring_slope(params, band, vctrl):
    """dT/dv of the free-running ring, in s/V."""
    return _ring(params, band, vctrl, derivative=True)


def _ring(params, band, vctrl, derivative):
    x = band_offset(params, band)
    v = tuple(params.ring_vctrl)
    base = _curve(v, tuple(params.ring_base))
    scale = _curve(v, tuple(params.ring_scale))
    value = base(vctrl, derivative) + scale(vctrl, derivative) * x
    if not derivative and value <= 0:
        raise ValueError(f"band {band} at {vctrl:.3f} V lies outside the fitted ring")
    return value


def pump_gain(params, vctrl, error):
    """I_cp / C_f with the circuit's sign, for the side of `error`."""
    side = params.pump_late if error > 0 else params.pump_early
    return float(np.interp(vctrl, params.pump_vctrl, side))


def offset(params, vctrl):
    return float(np.interp(vctrl, params.pump_vctrl, params.e_off))


def droop(params, vctrl, enabled):
    rates = params.droop_idle if enabled else params.droop_off
    return float(np.interp(vctrl, params.pump_vctrl, rates))


def loop_gain(params, ratio, band, vctrl, side="mean"):
    """G = N dT/dv I_cp / C_f at one operating point; positive for a loop that settles."""
    late = pump_gain(params, vctrl, 1.0)
    early = pump_gain(params, vctrl, -1.0)
    gain = {"late": late, "early": early, "mean": 0.5 * (late + early)}[side]
    return ratio * ring_slope(params, band, vctrl) * gain


def lock_vctrl(params, ratio, band):
    """vctrl at which the loop settles in this band; ValueError if the pump can't reach it."""
    def residual(v):
        return ratio * ring_period(params, band, v) - params.t_ref + offset(params, v)

    low, high = params.v_floor, params.v_ceiling
    if residual(low) * residual(high) > 0:
        raise ValueError(f"band {band} can't lock at ratio {ratio} between "
                         f"{low:.3f} and {high:.3f} V")
    return brentq(residual, low, high, xtol=1e-7)


class Mdll:
    """The loop around the counter, detector and pump, advanced one reference slot a call."""

    def __init__(self, params, ratio):
        if ratio not in RATIOS:
            raise ValueError(f"ratio {ratio!r} is not 6, 7 or 8")
        self.params = params
        self.ratio = ratio
        self.vctrl = params.v_preset

    def step(self, band, bias=True, preset=False, park=False, inject=True, pump=True,
             reference=True, reference_phase=0.0):
        p, N, v = self.params, self.ratio, self.vctrl

        # with the bias off the V-I sinks nothing, as at vctrl = 0, and the pump mirrors nothing
        T = ring_period(p, band, v if bias else 0.0)
        pumping = pump and bias
        error, far, pumped, lost = None, False, False, False
        dv = droop(p, v, pumping) * p.t_ref

        if park:
            ring_cycles = 1.0 if reference else 0.0
        elif inject and reference:
            ring_cycles = float(N)
            if pumping:
                # e[k] = N T(b, v[k]) - T_ref + dphi_ref[k] + e_off
                e_off = offset(p, v)
                e = N * T - p.t_ref + reference_phase + e_off
                error = e - e_off
                far = error > p.window_late or -error > p.window_early

                # v[k+1] = v[k] - (I_cp / C_f) e[k]
                # A ring later than the capture limit loses its pulse behind the injected edge on
                # transistors, so the window is taken as lost (far set, vctrl left to droop) rather
                # than corrected.
                lost = error > p.capture_late
                if lost:
                    far = True
                else:
                    dv = -pump_gain(p, v, e) * e
                    pumped = True
        elif inject:
            # The ring waits in the mux until the counter's fallback retires sel.
            stall = max(p.fallback - T / 2, 0.0)
            ring_cycles = N * p.t_ref / (N * T + stall)
            if pumping:
                dv = p.one_sided_step
                far = pumped = True
        else:
            ring_cycles = p.t_ref / T

        v_next = v + dv
        if preset:
            v_next = p.v_preset + (v_next - p.v_preset) * math.exp(-p.t_ref / p.preset_tau)
        if pumped:
            v_next = min(max(v_next, min(v, p.v_floor)), max(v, p.v_ceiling))
        self.vctrl = min(max(v_next, 0.0), p.vdd)
        return Cycle(error, far, ring_cycles, lost)
