"""Closed-loop response: H(z), bandwidth, the phase-step excursion and its comparison."""

import math

import control
import numpy as np
from scipy.optimize import brentq

from .loop import Mdll, lock_vctrl

STEP_CYCLES = 30


def closed_loop(G, t_ref):
    """H(z) = G z^-1 / (1 - (1 - G) z^-1), sampled at the reference."""
    return control.tf([G], [1.0, -(1.0 - G)], dt=t_ref)


def bandwidth_hz(G, t_ref):
    """-3 dB frequency of H(z).

    An unstable loop (G outside 0 to 2) tracks nothing and gets 0. Where the response stays
    above -3 dB up to half the reference rate (G above 2 (sqrt 2 - 1)), that rate is returned,
    because a sampled loop has no higher frequency to give.
    """
    G, t_ref = float(G), float(t_ref)
    if not (math.isfinite(G) and math.isfinite(t_ref)) or t_ref <= 0:
        raise ValueError(f"G = {G} and T_ref = {t_ref} must be finite, T_ref positive")
    if not 0 < G < 2:
        return 0.0
    H = closed_loop(G, t_ref)
    nyquist = math.pi / t_ref
    target = abs(H.dcgain()) / math.sqrt(2)

    # control.bandwidth solves |H| at z = jw even for a sampled system (0.10.2), so we
    # bracket the crossing on its frequency response and solve on the unit circle.
    omega = np.linspace(0, nyquist, 2001)
    magnitude = np.abs(H.frequency_response(omega).complex).ravel()
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        return nyquist / (2 * math.pi)
    edge = below[0]

    def excess(w):
        return abs(complex(H(np.exp(1j * w * t_ref)))) - target

    return brentq(excess, omega[edge - 1], omega[edge], xtol=1e-3) / (2 * math.pi)


def step_excursion(params, ratio, band, phase_step, cycles=STEP_CYCLES):
    """vctrl minus its locked value over `cycles` reference cycles after a reference phase step.

    The loop starts locked in `band`; from cycle 0 on every reference edge comes `phase_step`
    later, which the injected loop sees as one long reference period. Entry k is vctrl after
    cycle k.
    """
    loop = Mdll(params, ratio)
    v_lock = lock_vctrl(params, ratio, band)
    loop.vctrl = v_lock
    excursion = []
    for k in range(cycles):
        loop.step(band, reference_phase=-phase_step if k == 0 else 0.0)
        excursion.append(loop.vctrl - v_lock)
    return np.array(excursion)


def linear_excursion(G, pump, phase_step, t_ref, cycles=STEP_CYCLES):
    """The same excursion from H(z) with one pump gain: (I_cp / C_f) / G times H's unit pulse response.

    pump carries the circuit's sign, as in Params.
    """
    H = closed_loop(G, t_ref)
    kick = np.zeros(cycles + 1)
    kick[0] = 1.0
    response = control.forced_response(H, T=np.arange(cycles + 1) * t_ref, U=kick)
    return (pump / G) * phase_step * np.ravel(response.outputs)[1:]


def settle_time(params, ratio, band, start_error, tolerance=2e-12, cycles=400):
    """Time from which every phase error stays within `tolerance` of the settled one.

    The loop starts injected in `band` with vctrl set so that the first error is
    `start_error`, as the transistor loop bench starts; the count is in reference cycles
    times T_ref. ValueError if no vctrl gives that start.
    """
    v_lock = lock_vctrl(params, ratio, band)
    probe = Mdll(params, ratio)

    def first_error(v):
        probe.vctrl = v
        return probe.step(band).error - start_error

    low, high = params.v_floor, params.v_ceiling
    if first_error(low) * first_error(high) > 0:
        raise ValueError(f"no vctrl in band {band} starts at {start_error * 1e12:.1f} ps")
    loop = Mdll(params, ratio)
    loop.vctrl = brentq(first_error, low, high, xtol=1e-9)
    errors = np.array([loop.step(band).error for _ in range(cycles)])
    if abs(loop.vctrl - v_lock) > 1e-3:
        raise ValueError(f"the loop has not settled after {cycles} cycles")
    outside = np.nonzero(np.abs(errors - errors[-1]) > tolerance)[0]
    return (outside[-1] + 1 if outside.size else 0) * params.t_ref


def decay_gain(excursion, floor=0.05):
    """G from the decay of an excursion after its peak, down to `floor` of the peak."""
    x = _sequence(excursion, "excursion")
    peak = int(np.argmax(np.abs(x)))
    if x[peak] == 0:
        raise ValueError("the excursion is zero")
    tail = x[peak:] / x[peak]
    keep = np.nonzero(~(tail > floor))[0]
    tail = tail[:keep[0]] if keep.size else tail
    if tail.size < 3:
        raise ValueError(f"only {tail.size} samples above {floor} of the peak")
    slope = np.polyfit(np.arange(tail.size), np.log(tail), 1)[0]
    return float(1.0 - math.exp(slope))


def error_pct(model, transistors):
    """R12 agreement: the larger relative difference, in %, of the peak and of the sum.

    Both are vctrl excursions over the same cycles after the step. The peak is the sample of
    largest magnitude, with its sign; the sum follows 1/G.
    """
    m = _sequence(model, "model excursion")
    t = _sequence(transistors, "transistor excursion")
    if m.size != t.size:
        raise ValueError(f"{m.size} model cycles against {t.size} transistor cycles")
    peak_m, peak_t = m[np.argmax(np.abs(m))], t[np.argmax(np.abs(t))]
    sum_m, sum_t = m.sum(), t.sum()
    if peak_t == 0 or sum_t == 0:
        raise ValueError("the transistor excursion is zero")
    return 100.0 * max(abs(peak_m - peak_t) / abs(peak_t), abs(sum_m - sum_t) / abs(sum_t))


def _sequence(values, name):
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise ValueError(f"{name} must be a sequence of two or more cycles")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} holds NaN or infinity")
    return x
