import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import noise as jitter  # noqa: E402

import noise as bench  # noqa: E402
from spicekit import BenchError  # noqa: E402

T = 250e-12
Q_MAX = 3e-15
W0 = 2 * math.pi / T


def cosine_isf(points=64):
    """Gamma = cos + 0.3, so Gamma_rms^2 = 0.5 + 0.09; as h = dt/dq."""
    x = np.arange(points) / points
    gamma = np.cos(2 * math.pi * x) + 0.3
    return gamma, gamma * T / (2 * math.pi * Q_MAX)


# Sensitivity to jitter

def test_white_variance_is_the_hand_formula():
    gamma, h = cosine_isf()
    s = 4e-24
    by_hand = 0.59 * s * T / (2 * Q_MAX ** 2 * W0 ** 2)
    assert jitter.white_variance(h, np.full(h.size, s), T) == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert np.allclose(jitter.gamma(h, T, Q_MAX), gamma)


def test_white_variance_matches_a_sampled_current():
    # white current of single-sided density s, checked with Welch, summed through h each cycle
    gamma, h = cosine_isf()
    s, points, cycles = 4e-24, h.size, 20000
    dt = T / points
    rng = np.random.default_rng(3)
    current = rng.standard_normal((cycles, points)) * math.sqrt(s / (2 * dt))
    _, density = signal.welch(current.ravel(), fs=1 / dt, nperseg=4096)
    assert np.median(density) == pytest.approx(s, rel=0.03, abs=0)
    shifts = (current * h).sum(axis=1) * dt
    assert np.var(shifts) == pytest.approx(jitter.white_variance(h, np.full(points, s), T), rel=0.04, abs=0)


def test_white_variance_follows_the_noise_over_the_cycle():
    # noise only while Gamma is high counts for more than noise only while it is low
    _, h = cosine_isf()
    high = np.where(np.abs(h) > np.median(np.abs(h)), 1e-24, 0.0)
    low = 1e-24 - high
    assert jitter.white_variance(h, high, T) > 3 * jitter.white_variance(h, low, T)


def test_flicker_gain_is_the_isf_mean():
    _, h = cosine_isf()
    k = np.full(h.size, 1e-17)
    # only the 0.3 offset of Gamma survives the mean
    assert jitter.flicker_gain(h, k, T) == pytest.approx(0.3 * T / (2 * math.pi * Q_MAX) * math.sqrt(1e-17) * T, rel=1e-9, abs=0)
    assert jitter.flicker_gain(-h, k, T) < 0


def test_bad_grids_fail():
    _, h = cosine_isf()
    with pytest.raises(ValueError):
        jitter.white_variance(h, np.full(h.size - 1, 1e-24), T)
    with pytest.raises(ValueError):
        jitter.white_variance(h, np.full(h.size, -1e-24), T)
    with pytest.raises(ValueError):
        jitter.flicker_gain(np.append(h[:-1], np.nan), np.ones(h.size), T)


def test_on_grid_is_periodic():
    phases = np.array([0.9, 0.1, 0.5])
    values = np.array([1.0, 3.0, 2.0])
    grid = jitter.on_grid(phases, values, 10)
    # 0.0 lies halfway between 0.9 (1.0) and 1.1 (3.0)
    assert grid[0] == pytest.approx(2.0)
    assert grid[1] == pytest.approx(3.0)
    assert grid[5] == pytest.approx(2.0)
    with pytest.raises(ValueError):
        jitter.on_grid([0.1, 0.1, 0.5], [1, 2, 3], 10)
    with pytest.raises(ValueError):
        jitter.on_grid([0.1, 1.0, 0.5], [1, 2, 3], 10)


# Device noise fit

def test_flicker_fit_finds_the_corner():
    f = np.array(bench.FREQS)
    white, k, misfit = jitter.fit_flicker(f, 1e-23 * (1 + 2e6 / f))
    assert white == pytest.approx(1e-23, rel=1e-6, abs=0)
    assert k / white == pytest.approx(2e6, rel=1e-6)
    assert misfit < 1e-6
    white, k, _ = jitter.fit_flicker(f, np.full(f.size, 3e-24))
    assert (white, k) == (pytest.approx(3e-24, rel=1e-9, abs=0), 0.0)


def test_flicker_fit_refuses_bad_input():
    with pytest.raises(ValueError):
        jitter.fit_flicker([1e3, 1e6], [1e-20, 1e-23])
    with pytest.raises(ValueError):
        jitter.fit_flicker([1e3, 1e6, 1e9], [1e-20, -1e-23, 1e-23])


# Seeded noise and the spectrum

def test_colored_noise_has_its_density():
    rng = np.random.default_rng(5)
    fs = 4e9
    x = jitter.colored(lambda f: 1e-30 / f, 2 ** 18, fs, rng)
    freqs, density = jitter.spectrum(x, fs)
    for f0 in (1e6, 1e7, 1e8):
        near = (freqs > 0.8 * f0) & (freqs < 1.25 * f0)
        assert np.mean(density[near] * freqs[near]) == pytest.approx(1e-30, rel=0.2, abs=0)


def test_integrated_white_jitter():
    rng = np.random.default_rng(7)
    fs, sigma = 4e9, 1e-13
    x = rng.standard_normal(2 ** 18) * sigma
    freqs, density = jitter.spectrum(x, fs)
    expected = sigma * math.sqrt((250e6 - 1e6) / (fs / 2))
    assert jitter.integrated(freqs, density) == pytest.approx(expected, rel=0.03, abs=0)
    with pytest.raises(ValueError):
        jitter.integrated(freqs, density, (1e6, 3e9))


# The loop

def test_injection_resets_the_accumulated_jitter():
    # with (almost) no loop gain, fb's n-th rising edge after the injection holds n periods
    rng = np.random.default_rng(11)
    cycles, ratio, sigma = 2 ** 14, 8, 1e-13
    p = rng.standard_normal((cycles, ratio)) * sigma
    x = jitter.loop_edges(p, np.zeros(cycles), np.zeros(cycles), 1e-9, -2.5e-10)
    per_edge = x.var(axis=0) / sigma ** 2
    assert per_edge == pytest.approx(np.arange(1, ratio + 1), abs=0.25)
    assert x.var() == pytest.approx(sigma ** 2 * (ratio + 1) / 2, rel=0.05, abs=0)
    # the second half of the run jitters no more than the first
    assert x[cycles // 2:].var() == pytest.approx(x[:cycles // 2].var(), rel=0.1, abs=0)


def test_loop_cancels_a_static_period_error():
    cycles, ratio, d = 200, 8, 1e-12
    p = np.full((cycles, ratio), d)
    x, e = jitter.loop_edges(p, np.zeros(cycles), np.zeros(cycles), 0.2, -2.5e-10, detector=True)
    assert x[0] == pytest.approx(np.arange(1, ratio + 1) * d, rel=1e-9, abs=0)
    assert e[0] == pytest.approx(ratio * d, rel=1e-9, abs=0)
    assert x[0, -1] == e[0]
    assert np.max(np.abs(x[-10:])) < 1e-6 * d
    assert np.max(np.abs(e[-10:])) < 1e-6 * d


def test_an_injected_edge_moves_its_cycle_and_the_loop_answers():
    cycles, ratio, slope, G, d = 6, 8, -2.5e-10, 0.25, 1e-12
    late = np.zeros(cycles)
    late[0] = d
    x, e = jitter.loop_edges(np.zeros((cycles, ratio)), late, np.zeros(cycles), G, slope,
                             detector=True)
    assert x[0] == pytest.approx(np.full(ratio, d), abs=1e-18)
    assert e[0] == pytest.approx(d, abs=1e-18)
    # the pump moves vctrl by -G d / (N slope), which moves fb's edge n by -n G d / N
    assert x[1] == pytest.approx(-np.arange(1, ratio + 1) * G * d / ratio, abs=1e-18)
    assert e[1] == pytest.approx(-G * d, abs=1e-18)
    assert e[2] == pytest.approx(-G * (1 - G) * d, abs=1e-18)


def test_phase_noise_of_a_known_density():
    # (2 pi 4 GHz)^2 x 1e-26 s^2/Hz / 2 = 3.158e-6
    assert jitter.phase_noise_dbc([1e-26], 4e9) == pytest.approx([-55.005], abs=1e-3)


def test_vctrl_step_moves_the_next_cycle():
    cycles, ratio, slope, G, c = 50, 8, -2.5e-10, 0.2, 1e-3
    kick = np.zeros(cycles)
    kick[0] = c
    x = jitter.loop_edges(np.zeros((cycles, ratio)), np.zeros(cycles), kick, G, slope)
    assert np.all(x[0] == 0)
    assert x[1] == pytest.approx(np.arange(1, ratio + 1) * slope * c, rel=1e-9, abs=0)
    # the error decays by 1 - G a cycle
    assert x[2, -1] / x[1, -1] == pytest.approx(1 - G)


def test_loop_refuses_an_unstable_gain():
    with pytest.raises(ValueError):
        jitter.loop_edges(np.zeros((4, 8)), np.zeros(4), np.zeros(4), 2.1, -2.5e-10)


def test_one_period_error_moves_fb_edges_from_its_own_on():
    # a late third period moves fb's third to eighth edges and none before
    cycles, ratio, d = 3, 8, 1e-12
    p = np.zeros((cycles, ratio))
    p[0, 2] = d
    x = jitter.loop_edges(p, np.zeros(cycles), np.zeros(cycles), 1e-9, -2.5e-10)
    assert x[0] == pytest.approx([0, 0, d, d, d, d, d, d], abs=1e-24)


def test_reference_edge_reaches_the_output_and_the_detector_twice():
    # the reference stages' error on edge k moves cycle k's fb edges, and the detector compares
    # cycle k - 1's last fb edge with it
    cycles, ratio, slope, G, d = 5, 8, -2.5e-10, 0.25, 1e-12
    late = np.zeros(cycles)
    late[1] = d
    x, e = jitter.loop_edges(np.zeros((cycles, ratio)), np.zeros(cycles), np.zeros(cycles), G,
                             slope, detector=True, reference=late)
    assert np.all(x[0] == 0)
    assert e[0] == pytest.approx(-d, abs=1e-24)
    # the pump answers the early reading: vctrl moves by +G d / (N slope)
    assert x[1] == pytest.approx(d + np.arange(1, ratio + 1) * G * d / ratio, abs=1e-24)
    assert e[1] == pytest.approx(d + G * d, abs=1e-24)
    with pytest.raises(ValueError):
        jitter.loop_edges(np.zeros((cycles, ratio)), np.zeros(cycles), np.zeros(cycles), G,
                          slope, reference=np.zeros(cycles - 1))


def test_white_reference_noise_passes_to_the_output():
    # without loop gain the reference stages' white error stands on all of fb's edges alike
    sources = [jitter.Source("q", "reference", (1e-13) ** 2, 0.0)]
    table, _, _, _, detector = jitter.jitter_by_source(sources, 8, 1e-6, -2.5e-10, 2e-9,
                                                       cycles=2 ** 13)
    # eight equal edges a cycle: a 500 MHz white series held over eight 4 GHz edges, whose
    # density is 2 sigma^2 / f_ref times the hold's |sin(8 pi f / fs) / (8 sin(pi f / fs))|^2
    f = np.linspace(1e6, 250e6, 20001)
    hold = np.sin(8 * math.pi * f / 4e9) / (8 * np.sin(math.pi * f / 4e9))
    expected = 1e-13 * math.sqrt(np.trapezoid(2 / 500e6 * hold ** 2, f))
    assert expected == pytest.approx(0.88e-13, rel=0.01)
    assert table["q"] == pytest.approx(expected, rel=0.05, abs=0)
    # the detector reads the difference of two edges
    assert detector == pytest.approx(math.sqrt(2) * 1e-13, rel=0.05, abs=0)


def test_folded_variance_of_a_white_current_is_the_white_variance():
    _, h = cosine_isf(20)
    s = 4e-24
    white = jitter.white_variance(h, np.full(h.size, s), T)
    assert jitter.folded_variance(h, s, [s, s], T) == pytest.approx(white, rel=1e-9, abs=0)


def test_folded_variance_weighs_each_harmonic_by_its_density():
    # h = A cos: only the first harmonic, (T/2) 2 (A/2)^2 S1 = T A^2 S1 / 4
    amplitude = 3e3
    h = amplitude * np.cos(2 * math.pi * np.arange(20) / 20)
    assert jitter.folded_variance(h, 1e-20, [4e-24, 0.0], T) == pytest.approx(
        T * amplitude ** 2 * 4e-24 / 4, rel=1e-9, abs=0)
    # a constant h sees the low-frequency level alone
    flat = np.full(20, amplitude)
    assert jitter.folded_variance(flat, 4e-24, [1e-20, 1e-20], T) == pytest.approx(
        T * amplitude ** 2 * 4e-24 / 2, rel=1e-9, abs=0)


def test_folded_variance_refuses_bad_input():
    h = np.ones(10)
    with pytest.raises(ValueError):
        jitter.folded_variance(h, 1e-24, [1e-24] * 5, T)     # no 5th harmonic on 10 points
    with pytest.raises(ValueError):
        jitter.folded_variance(h, -1e-24, [1e-24], T)
    with pytest.raises(ValueError):
        jitter.folded_variance(np.append(h, np.nan), 1e-24, [1e-24], T)


def test_edge_variance_of_a_white_current():
    # a white S through a window h gives (1/2) S sum h^2 step
    step, s = 50e-12, 4e-24
    h = np.array([0.0, 1.0, 2.0, 3.0, 2.0, 1.0]) * 1e3
    assert jitter.edge_variance(h, step, [1e3, 1e11], [s, s]) == pytest.approx(
        0.5 * s * float(np.sum(h ** 2)) * step, rel=1e-6, abs=0)


def test_edge_variance_follows_a_falling_density():
    # a slow window sees the low density, so a density that falls past 1 GHz counts far less
    # for a short window than for the same density held flat
    step, s = 10e-12, 4e-24
    short = np.array([1.0, -1.0]) * 1e3
    falling = jitter.edge_variance(short, step, [1e3, 1e9, 1e11], [s, s, s / 1e4])
    flat = jitter.edge_variance(short, step, [1e3, 1e11], [s, s])
    assert falling < 0.2 * flat
    with pytest.raises(ValueError):
        jitter.edge_variance(short, step, [1e9, 1e3], [s, s])
    with pytest.raises(ValueError):
        jitter.edge_variance(short, step, [1e3, 1e11], [s, 0.0])


def test_sources_add_in_power():
    sources = [jitter.Source("a", "period", (1e-13) ** 2, 0.0), jitter.Source("b", "edge", (2e-13) ** 2, 0.0)]
    table, total, _, _, detector = jitter.jitter_by_source(sources, 8, 0.18, -2.5e-10, 2e-9,
                                                           cycles=2 ** 13)
    assert total == pytest.approx(math.hypot(table["a"], table["b"]), rel=1e-9, abs=0)
    # an output edge's own white noise spreads over 0 to 2 GHz
    assert table["b"] == pytest.approx(2e-13 * math.sqrt(249e6 / 2e9), rel=0.05, abs=0)
    # the detector sees 8 periods of a's noise, a little more with the loop's own response,
    # and none of the output buffer's
    assert detector == pytest.approx(1e-13 * math.sqrt(8), rel=0.1, abs=0)
    with pytest.raises(ValueError):
        jitter.Source("c", "elsewhere", 0.0, 0.0)


# Kick shifts from edges

def kicked_edges(kicks, shifts, series=4, cycles=60, delay=0.5 * T):
    """Edges of a few ring nodes, each shifted by every kick that came delay or more before it."""
    edges = {}
    for s in range(series):
        t = np.arange(cycles) * T + s * T / series + 3e-12
        for k, d in zip(kicks, shifts):
            t = t + np.where(t >= k + delay, d, 0.0)
        edges[(f"n{s}", "rise")] = t
    return edges


def test_kick_shifts_recover_each_kick():
    kicks = 20 * T + np.arange(5) * 1.2 * T
    shifts = np.array([0.3e-12, -0.1e-12, 0.2e-12, 0.0, 0.05e-12])
    edges = kicked_edges(kicks, shifts)
    times, res, period = bench.residuals(edges, 2 * T, 19 * T)
    assert period == pytest.approx(T, rel=1e-9, abs=0)
    found = bench.kick_shifts(times, res, kicks, period)
    assert found == pytest.approx(shifts, abs=1e-18)


def test_kick_shifts_refuse_crowded_or_unread_kicks():
    kicks = 20 * T + np.arange(3) * 1.2 * T
    edges = kicked_edges(kicks, np.zeros(3))
    times, res, period = bench.residuals(edges, 2 * T, 19 * T)
    with pytest.raises(ValueError):
        bench.kick_shifts(times, res, 20 * T + np.arange(3) * 0.5 * T, period)
    with pytest.raises(ValueError):
        bench.kick_shifts(times[times < 21 * T], res[times < 21 * T], kicks, period)
    with pytest.raises(ValueError):
        bench.residuals({("n0", "rise"): np.arange(3) * T}, 0, 3 * T)


def test_buffer_shifts_read_the_first_output_edge():
    fb = {"rise": np.arange(40) * T, "fall": np.arange(40) * T + T / 2}
    delay = 20e-12
    out = {k: v + delay for k, v in fb.items()}
    kicks = [20 * T + 5e-12, 24 * T + T / 2 + 5e-12, 30 * T - 10e-12]
    out["rise"][20] += 0.4e-12      # first kick moves a rising edge
    out["fall"][24] += 0.3e-12      # second moves a falling one, which rising edges ignore
    out["rise"][30] -= 0.2e-12
    shifts = bench.buffer_shifts(fb, out, kicks, (2 * T, 15 * T))
    assert shifts == pytest.approx([0.4e-12, 0.0, -0.2e-12], abs=1e-18)
    falls = bench.buffer_shifts(fb, out, kicks, (2 * T, 15 * T), edge="fall")
    assert falls == pytest.approx([0.0, 0.3e-12, 0.0], abs=1e-18)
    with pytest.raises(ValueError):
        bench.buffer_shifts(fb, out, [50 * T], (2 * T, 15 * T))


def test_shift_grid_moves_later():
    values = np.zeros(20)
    values[2] = 1.0
    assert np.argmax(bench.shift_grid(values, 0.25)) == 7


# Raw files

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	frequency	frequency
	1	onoise_na	voltage
	2	onoise_nb	voltage
Values:
 0	1e3
	2e-10
	3e-10

 1	1e9
	2e-12
	3e-12

"""


def test_read_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    raw = bench.read_raw(path)
    assert raw["frequency"] == pytest.approx([1e3, 1e9])
    assert raw["onoise_nb"] == pytest.approx([3e-10, 3e-12], rel=1e-9, abs=0)


def test_read_raw_refuses_a_short_or_missing_file(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t3e-12\n", ""))
    with pytest.raises(BenchError):
        bench.read_raw(path)
    with pytest.raises(BenchError):
        bench.read_raw(tmp_path / "none.raw")


def test_devices_read_from_the_stage():
    found = {d["name"]: d for d in bench.devices("sia_stage")}
    assert set(found) == {"nhead", "nfoot", "npinv", "nninv"}
    assert (found["nhead"]["d"], found["nhead"]["s"], found["nhead"]["nfin"]) == ("ph", "vdd", 40)


# A level-1 ring in ngspice: ISF from kicks, then a seeded white current on the same node

LEVEL1_RING = """* five-stage ring of ngspice's level-1 devices, with a current into node a
.model nch nmos level=1 vto=0.4 kp=200u lambda=0.05
.model pch pmos level=1 vto=-0.4 kp=100u lambda=0.05
.subckt inv in out vdd
Mn out in 0 0 nch w=1u l=0.1u
Mp out in vdd vdd pch w=2u l=0.1u
C1 out 0 20f
.ends
Vdd vdd 0 1.0
X1 a b vdd inv
X2 b c vdd inv
X3 c d vdd inv
X4 d e vdd inv
X5 e a vdd inv
Iin 0 a {source}
.ic v(a)=0 v(b)=1 v(c)=0 v(d)=1 v(e)=0
.options method=trap
.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata ring.dat v(a) v(b) v(c) v(d) v(e)
.endc
.end
"""
NODES = ["a", "b", "c", "d", "e"]


def level1_run(folder, source, stop, step=2e-12):
    import subprocess
    (folder / "ring.sp").write_text(LEVEL1_RING.replace("{source}", source).format(stop=stop, step=step))
    done = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    return bench.read_columns(folder / "ring.dat", NODES)


def test_isf_predicts_a_noisy_ring(tmp_path):
    # period of the plain ring
    wave = level1_run(tmp_path, "0", 10e-9)
    rises = bench.crossings(wave["time"], wave["c"], 0.5, "rise")
    period = float(np.mean(np.diff(rises[rises > 4e-9])))

    # 20 kicks of 0.1 fC on a, alternating in sign, 1.35 periods apart, so that they land on
    # 20 even phases
    charge, warmup = 0.1e-15, 20 * period
    kicks = warmup + np.arange(20) * 1.35 * period
    stop = kicks[-1] + 2 * period
    signs = np.where(np.arange(kicks.size) % 2, -1, 1)
    wave = level1_run(tmp_path, bench.triangles(list(zip(kicks, signs)), charge), stop)
    edges = bench.edge_series(wave, NODES, 0.5)
    times, res, fitted = bench.residuals(edges, warmup - 8 * period, warmup)
    shifts = bench.kick_shifts(times, res, kicks, fitted)
    phases = bench.kick_phases(kicks + bench.KICK_WIDTH / 2, edges[("a", "rise")], fitted)
    h = jitter.on_grid(phases, shifts / (signs * charge), 40)

    # white current of density s on a, as samples 1/40 period apart; its predicted period
    # jitter against the spread of 600 simulated periods
    cycles, points = 600, 40
    dt = fitted / points
    predicted_sigma = 1.5e-12
    s = predicted_sigma ** 2 / jitter.white_variance(h, np.ones(points), fitted)
    rng = np.random.default_rng(21)
    samples = rng.standard_normal(cycles * points + 1) * math.sqrt(s / (2 * dt))
    t = warmup + np.arange(samples.size) * dt
    # a PWL source of this length costs time squared in its breakpoints: the samples go
    # through XSPICE's filesource (linear between samples) and a VCCS instead
    np.savetxt(tmp_path / "noise.txt", np.column_stack([np.append(0, t), np.append(0, samples) * 1e6]))
    source = ("0\nAnoise %v([nv]) samples\n"
              '.model samples filesource (file="noise.txt" amploffset=[0] amplscale=[1] '
              "timeoffset=0 timescale=1 timerelative=false amplstep=false)\n"
              "Rnv nv 0 1\nGnoise 0 a nv 0 1u")
    wave = level1_run(tmp_path, source, t[-1])
    rises = bench.crossings(wave["time"], wave["c"], 0.5, "rise")
    periods = np.diff(rises[rises > warmup + period])
    assert periods.size > 0.9 * cycles
    assert np.std(periods) == pytest.approx(predicted_sigma, rel=0.12, abs=0)


# Kick plan

def test_kick_plan_covers_an_even_grid_with_alternating_signs():
    ring, buffer, bias, end, bias_end = bench.kick_plan(T)
    for node in bench.RING_NODES:
        kicks = [(t, sign) for n, t, sign in ring if n == node]
        count = bench.KICKS if node in bench.MAIN_NODES else bench.KICKS // 2
        assert len(kicks) == count
        phases = np.array([((t - bench.WARMUP) / T) % 1.0 for t, _ in kicks])
        order = np.argsort(phases)
        assert np.diff(phases[order]) == pytest.approx(np.full(count - 1, 1 / count), abs=1e-9)
        signs = np.array([s for _, s in kicks])[order]
        assert np.all(signs[1:] == -signs[:-1])
    times = np.array([t for _, t, _ in ring])
    assert np.all(np.diff(times) > (bench.SETTLE + 0.15) * T)
    assert [t for _, t, _ in buffer] == pytest.approx(times + bench.SLOT * T / 2, rel=1e-9, abs=0)
    assert end > times[-1]
    # the bias kicks follow, each node's on an even grid of its own, far enough apart to settle
    bias_times = np.array([t for _, t, _ in bias])
    assert bias_times[0] > end and bias_end > bias_times[-1]
    assert np.all(np.diff(bias_times) > (bench.BIAS_SETTLE + 0.3) * T)
    for node in bench.BIAS_NODES:
        kicks = [(t, sign) for n, t, sign in bias if n == node]
        assert len(kicks) == bench.BIAS_KICKS
        phases = np.array([((t - bias_times[0]) / T) % 1.0 for t, _ in kicks])
        order = np.argsort(phases)
        assert np.diff(phases[order]) == pytest.approx(np.full(bench.BIAS_KICKS - 1, 1 / bench.BIAS_KICKS), abs=1e-9)


def test_edge_lag_wraps_round_the_period():
    reference = np.arange(10) * T
    assert bench.edge_lag(reference + 0.95 * T, reference, (0, 10 * T), T) == pytest.approx(0.95)
    assert bench.edge_lag(reference + 0.02 * T, reference, (0, 10 * T), T) == pytest.approx(0.02)
    mixed = reference + np.where(np.arange(10) % 2, 0.01, -0.01) * T
    lag = bench.edge_lag(mixed, reference, (-T, 10 * T), T)
    assert min(lag, 1 - lag) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        bench.edge_lag(reference, reference, (20 * T, 30 * T), T)


def test_kick_phases_count_from_the_kicked_ring():
    rises = np.arange(10) * T + 5e-12       # the ring has moved 5 ps from a grid at 0
    assert bench.kick_phases([3 * T + 5e-12 + 0.25 * T], rises, T) == pytest.approx([0.25])
    with pytest.raises(ValueError):
        bench.kick_phases([0.0], rises, T)


def test_detrend_keeps_the_kicks_and_drops_a_slow_drift():
    # a period creeping by 70 fs over the run, and kicks of alternating sign whose phases step
    # by 0.85 of a cycle, as one node's kicks do in the bench
    kicks = 10 * T + np.arange(40) * 1.3 * T
    phases = (0.85 * np.arange(40)) % 1.0
    steps = np.where(np.arange(40) % 2, -1, 1) * 200e-15 * (np.cos(2 * math.pi * phases) + 0.3)
    edges = kicked_edges(kicks, steps, cycles=70)
    span = 70 * T
    for key, t in edges.items():
        x = (t - t[0]) / span
        edges[key] = t + 70e-15 * 35 * x ** 2
    times, res, period = bench.residuals(edges, 2 * T, 9.5 * T)
    plain = bench.kick_shifts(times, res, kicks, period)
    flat = bench.detrend(times, res, 2 * T, kicks[-1] + 1.3 * T)
    found = bench.kick_shifts(times, flat, kicks, period)
    def rms(x):
        return float(np.sqrt(np.mean(x ** 2)))

    assert rms(found - steps) < 0.3 * rms(plain - steps)
    assert rms(found - steps) < 0.1 * rms(steps)


def test_kick_run_ends_on_a_whole_ps():
    class Corner:
        name, vdd = "tt", 0.7

        def includes(self):
            return ""

    for period in (252.2e-12, 251.97123e-12, 249.3e-12):
        _, plan = bench.kick_deck(Corner(), "kit.sp", 12, 0.34, period)
        assert plan["t_stop"] * 1e12 == pytest.approx(round(plan["t_stop"] * 1e12), abs=1e-6)
        assert float(f"{plan['t_stop']:.6g}") >= plan["t_stop"] * (1 - 1e-6)


# Reference stages

def test_reference_stage_shifts_are_read_against_the_unkicked_delay():
    kicks, cycles, edges = bench.refline_plan()
    plan = dict(kicks=kicks, cycles=cycles, edges=edges)
    planted = dict(zip(kicks, np.linspace(-2e-13, 3e-13, len(kicks))))
    # the unkicked delay creeps by 0.3 fs a cycle, and the 500 MHz cycle runs 7 fs late
    delays = 60e-12 + np.arange(edges.size) * 0.3e-15
    delays[bench.REF_SLOW - 1] = 60e-12 + 7e-15
    for i, kick in enumerate(cycles):
        if kick is not None:
            delays[bench.REF_SLOW + i] += planted[kick]
    base, shifts, rate, bend = bench.refline_shifts(edges + delays, plan)
    assert bend == pytest.approx(0.0, abs=1e-19)
    assert base == pytest.approx(60e-12 + (bench.REF_SLOW + 1) * 0.3e-15, abs=1e-19)
    assert shifts == pytest.approx([planted[k] for k in kicks], abs=1e-19)
    assert rate == pytest.approx(7e-15 - (bench.REF_SLOW + 1) * 0.3e-15, abs=1e-19)
    # a lost output edge or an unkicked delay that jumps by 100 fs fails
    with pytest.raises(ValueError):
        bench.refline_shifts((edges + delays)[:-1], plan)
    moved = delays.copy()
    moved[bench.REF_SLOW + 3] += 1e-13
    with pytest.raises(ValueError):
        bench.refline_shifts(edges + moved, plan)


def test_reference_stage_plan_kicks_every_node_on_its_grid():
    kicks, cycles, edges = bench.refline_plan()
    for node in bench.REF_NODES:
        assert [t for n, t in kicks if n == node] == pytest.approx(list(bench.REF_GRID))
    for node in bench.BIAS_NODES:
        assert [t for n, t in kicks if n == node] == pytest.approx(list(bench.REF_BIAS_GRID))
    assert np.diff(edges[bench.REF_SLOW:]) == pytest.approx(np.full(edges.size - bench.REF_SLOW - 1, bench.REF_PERIOD))
    assert len(cycles) == edges.size - bench.REF_SLOW
    assert sorted(k for k in cycles if k is not None) == sorted(kicks)
    # a bias kick lands after the previous cycle's rising edge has passed
    assert bench.REF_BIAS_GRID[0] > -bench.REF_PERIOD / 2
