"""Random jitter of the loop from impulse sensitivities, device noise and the sampled loop.

A source's noise current i(t) moves the ring's phase by the impulse sensitivity h(tau) = dt/dq
(seconds per coulomb, Gamma = 2 pi h q_max / T). White current noise of single-sided density
S adds (1/2) int h^2 S dtau of variance to every ring period; flicker noise K/f, slow against
the cycle, moves the period by a = int h sqrt(K) dtau times a unit 1/f process. The loop is
then run as a seeded time series of its per-cycle equations with each source's noise added.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

BAND = (1e6, 250e6)
WHERE = ("period", "injection", "reference", "edge", "vctrl")


# Impulse sensitivity

def gamma(h, period, q_max):
    """Gamma = 2 pi dt/T q_max/q from h = dt/q."""
    return 2 * math.pi * np.asarray(h, dtype=float) * q_max / period


def on_grid(phases, values, points):
    """Samples at phases in [0, 1) carried onto `points` even phases, linear and periodic."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 3:
        raise ValueError("phases and values must be equal 1-D arrays of three or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("phases or values hold NaN or infinity")
    if phases.min() < 0 or phases.max() >= 1:
        raise ValueError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    if np.any(np.diff(phases[order]) <= 0):
        raise ValueError("two samples share a phase")
    grid = np.arange(points) / points
    return np.interp(grid, phases[order], values[order], period=1.0)


def white_variance(h, s_white, period):
    """Variance added to one period: (1/2) int_0^T h^2 S dtau, both on an even grid over T.

    S is single-sided (A^2/Hz, as .noise gives it), so the current's autocorrelation is
    S/2 delta(tau); with h = Gamma T / (2 pi q_max) this is Gamma_rms^2 S T / (2 q_max^2 w0^2).
    """
    h, s_white = _grid_pair(h, s_white)
    if np.any(s_white < 0):
        raise ValueError("a noise density is negative")
    return 0.5 * float(np.mean(h ** 2 * s_white)) * period


def folded_variance(h, s_low, s_harmonics, period):
    """Variance added to one period by a stationary current whose density is not white out to
    the harmonics of the cycle: (T/2) sum_n |H_n|^2 S(|n| f0), H_n the Fourier coefficients of h.

    s_low is the white level under the loop's band (n = 0), s_harmonics[n - 1] the density at
    n f0. The grid of h must hold every harmonic given (len(h) > 2 len(s_harmonics)). A white
    density gives white_variance's figure.
    """
    h = np.asarray(h, dtype=float)
    s = np.concatenate([[s_low], np.asarray(s_harmonics, dtype=float)])
    if h.ndim != 1 or h.size < 3 or not np.all(np.isfinite(h)):
        raise ValueError("the sensitivity must be a finite 1-D grid over one cycle")
    if s.size < 1 or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ValueError("densities must be finite and not negative")
    if h.size <= 2 * (s.size - 1):
        raise ValueError(f"a grid of {h.size} holds no harmonic {s.size - 1}")
    coefficients = np.fft.fft(h) / h.size
    harmonic = np.abs(np.fft.fftfreq(h.size, 1.0 / h.size)).astype(int)
    # harmonics above the last one given carry its density
    folded = np.sum(np.abs(coefficients) ** 2 * s[np.minimum(harmonic, s.size - 1)])
    return 0.5 * period * float(folded)


def edge_variance(h, step, freqs, density):
    """Variance of one edge's time from a stationary current: int_0^inf |H(f)|^2 S(f) df.

    h (s/C) is the edge's sensitivity on an even time grid `step` apart, zero outside it, and
    S the single-sided density at `freqs`, interpolated in log-log and held flat past its
    ends. A white S gives (1/2) S sum h^2 step.
    """
    h = np.asarray(h, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if h.ndim != 1 or h.size < 2 or not np.all(np.isfinite(h)) or step <= 0:
        raise ValueError("the edge sensitivity must be a finite 1-D grid with a positive step")
    if freqs.ndim != 1 or freqs.shape != density.shape or freqs.size < 2:
        raise ValueError("frequencies and densities must be equal 1-D arrays")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(density))) \
            or np.any(freqs <= 0) or np.any(density <= 0) or np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies must rise and densities be positive")
    points = 64 * max(64, h.size)
    transform = np.fft.rfft(h, points) * step
    f = np.fft.rfftfreq(points, step)
    s = np.exp(np.interp(np.log(np.maximum(f, freqs[0])), np.log(freqs), np.log(density)))
    weights = np.full(f.size, 1.0 / (points * step))
    weights[0] /= 2
    if points % 2 == 0:
        weights[-1] /= 2
    return float(np.sum(np.abs(transform) ** 2 * s * weights))


def flicker_gain(h, k_flicker, period):
    """a = int_0^T h sqrt(K) dtau: the period's step for a unit slow current, K/f its density."""
    h, k_flicker = _grid_pair(h, k_flicker)
    if np.any(k_flicker < 0):
        raise ValueError("a flicker coefficient is negative")
    return float(np.mean(h * np.sqrt(k_flicker))) * period


def _grid_pair(a, b):
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.ndim != 1 or a.shape != b.shape or a.size < 3:
        raise ValueError("sensitivity and noise must be equal 1-D grids over one cycle")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("sensitivity or noise holds NaN or infinity")
    return a, b


# Device noise

def fit_flicker(freqs, psd):
    """White level S_w and flicker coefficient K of S(f) = S_w + K/f, fitted in relative error.

    Returns (S_w, K, worst relative misfit); the corner is K / S_w.
    """
    f = np.asarray(freqs, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 3:
        raise ValueError("a flicker fit needs three or more frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("frequencies and densities must be positive and finite")
    A = np.column_stack([1 / s, 1 / (f * s)])
    (white, k), *_ = np.linalg.lstsq(A, np.ones_like(s), rcond=None)
    if white < 0 or k < 0:
        # one part alone: the other would come out negative
        white, k = max(white, 0.0), max(k, 0.0)
        A1 = A[:, 0] if white > 0 else A[:, 1]
        value = float(np.dot(A1, np.ones_like(s)) / np.dot(A1, A1))
        white, k = (value, 0.0) if white > 0 else (0.0, value)
    misfit = float(np.max(np.abs((white + k / f) / s - 1)))
    return float(white), float(k), misfit


# Seeded noise

def colored(psd, n, fs, rng):
    """n samples at rate fs whose single-sided density is psd(f) (a function of f > 0)."""
    if n < 16 or n % 2:
        raise ValueError("a noise series needs an even length of 16 or more")
    f = np.fft.rfftfreq(n, 1 / fs)
    density = np.zeros_like(f)
    density[1:] = psd(f[1:])
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("a density is negative or not finite")
    spectrum = rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size)
    spectrum *= np.sqrt(density * fs * n / 4)
    spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, n)


def noise_series(white, flicker, n, fs, rng):
    """Samples with white variance `white` each and a flicker part of density flicker/f."""
    out = np.zeros(n)
    if white < 0 or flicker < 0:
        raise ValueError("noise levels must not be negative")
    if white > 0:
        out += rng.standard_normal(n) * math.sqrt(white)
    if flicker > 0:
        out += colored(lambda f: flicker / f, n, fs, rng)
    return out


# The loop

def loop_edges(period_noise, injection, vctrl_noise, G, slope, detector=False, reference=None):
    """Output edge deviations of the injected loop, one row of N edges a reference cycle.

    The output is fb buffered, so edge n of cycle k (n = 1 to N) is fb's n-th rising edge after
    the injected edge and carries ring periods 1 to n; the N-th is the edge the detector
    compares with the next reference edge, and the injection replaces it in the ring.
    period_noise[k, n - 1] is the noise of ring period n of cycle k, injection[k] the mux's own
    error on the injected edge, reference[k] the reference stages' error on reference edge k
    and vctrl_noise[k] the step on vctrl after cycle k:

        edge[k, n] = reference[k] + injection[k] + sum_{m <= n} period_noise[k, m] + n slope v[k]
        e[k]       = edge[k, N] - reference[k + 1]
        v[k+1]     = v[k] - g e[k] + vctrl_noise[k],  G = N slope g

    With `detector`, e is returned as well.
    """
    p = np.asarray(period_noise, dtype=float)
    r = np.asarray(injection, dtype=float)
    c = np.asarray(vctrl_noise, dtype=float)
    q = np.zeros(r.shape) if reference is None else np.asarray(reference, dtype=float)
    if p.ndim != 2 or r.shape != (p.shape[0],) or c.shape != r.shape or q.shape != r.shape:
        raise ValueError("period noise must be cycles x N, the edge errors and vctrl noise one a cycle")
    if not 0 < G < 2:
        raise ValueError(f"G = {G} is no settling loop")
    if slope == 0 or not math.isfinite(slope):
        raise ValueError("the ring's slope dT/dv must be finite and non-zero")
    ratio = p.shape[1]
    g = G / (ratio * slope)
    # the detector's reference input is the next cycle's edge; the run's last one is taken as clean
    free = q + r + p.sum(axis=1) - np.append(q[1:], 0.0)

    # v[k+1] = (1 - G) v[k] - g free[k] + c[k]
    v = signal.lfilter([0.0, 1.0], [1.0, -(1.0 - G)], -g * free + c)

    ramp = np.cumsum(p, axis=1)
    edges = (q + r)[:, None] + ramp + np.arange(1, ratio + 1)[None, :] * slope * v[:, None]
    if detector:
        return edges, free + ratio * slope * v
    return edges


@dataclass
class Source:
    """One noise source: where it enters, its white variance a sample and its flicker K (x/f)."""

    name: str
    where: str           # period: s per ring cycle; injection, reference, edge: s; vctrl: V per reference cycle
    white: float
    flicker: float

    def __post_init__(self):
        if self.where not in WHERE:
            raise ValueError(f"{self.name}: where must be one of {WHERE}")
        for value in (self.white, self.flicker):
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{self.name}: noise levels must be finite and not negative")


def source_edges(source, ratio, G, slope, t_ref, cycles, seed):
    """Output edge deviations (one a ring period, flat) with this source alone, and the
    detector's error each reference cycle."""
    rng = np.random.default_rng(seed)
    f_ring = ratio / t_ref
    p = np.zeros((cycles, ratio))
    r = np.zeros(cycles)
    q = np.zeros(cycles)
    c = np.zeros(cycles)
    b = np.zeros(cycles * ratio)
    if source.where == "period":
        p = noise_series(source.white, source.flicker, cycles * ratio, f_ring, rng).reshape(cycles, ratio)
    elif source.where == "injection":
        r = noise_series(source.white, source.flicker, cycles, 1 / t_ref, rng)
    elif source.where == "reference":
        q = noise_series(source.white, source.flicker, cycles, 1 / t_ref, rng)
    elif source.where == "vctrl":
        c = noise_series(source.white, source.flicker, cycles, 1 / t_ref, rng)
    else:
        b = noise_series(source.white, source.flicker, cycles * ratio, f_ring, rng)
    edges, error = loop_edges(p, r, c, G, slope, detector=True, reference=q)
    return edges.ravel() + b, error


def spectrum(x, fs, segment=2 ** 14):
    """Single-sided density of a deviation series (s^2/Hz), Welch with Hann windows."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2 * segment or not np.all(np.isfinite(x)):
        raise ValueError(f"a spectrum needs a finite series of at least {2 * segment} samples")
    return signal.welch(x, fs=fs, nperseg=segment, detrend="constant")


def integrated(freqs, density, band=BAND):
    """rms of the deviation over band, from its single-sided density."""
    freqs = np.asarray(freqs)
    low, high = band
    if not freqs[0] < low < high <= freqs[-1] * (1 + 1e-9):
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    inside = (freqs >= low) & (freqs <= high)
    return math.sqrt(float(np.trapezoid(density[inside], freqs[inside])))


def phase_noise_dbc(density, f_carrier):
    """L(f) in dBc/Hz from the edge-time density: (2 pi f0)^2 S_x / 2."""
    return 10 * np.log10((2 * math.pi * f_carrier) ** 2 * np.asarray(density) / 2)


def jitter_by_source(sources, ratio, G, slope, t_ref, cycles=2 ** 17, seed=1, band=BAND):
    """rms jitter over band for each source alone, their root sum, each one's density, and the
    rms of the detector's error with every source on.

    The loop is linear in its noise, so the sources add in power; every source gets its own
    fixed seed.
    """
    fs = ratio / t_ref
    table, densities, detector = {}, {}, 0.0
    for i, source in enumerate(sources):
        x, error = source_edges(source, ratio, G, slope, t_ref, cycles, seed + i)
        freqs, density = spectrum(x, fs)
        table[source.name] = integrated(freqs, density, band)
        densities[source.name] = density
        detector += float(np.var(error))
    total = math.sqrt(sum(v ** 2 for v in table.values()))
    return table, total, freqs, densities, math.sqrt(detector)
