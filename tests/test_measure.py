import math

import numpy as np
import pytest

from measure import (bandwidth_hz, crossings, frequency, injected_error, lock_time,
                     loop_gain, mean_power, window_errors, decay_start, settling_baseline,
                     settling_start, window_step)

PS = 1e-12
NS = 1e-9
VDD = 0.7


def trapezoid(t, period, delay, rise, high, fall, low=0.0, top=VDD):
    phase = np.mod(t - delay, period)
    return np.interp(phase, [0, rise, rise + high, rise + high + fall, period],
                     [low, top, top, low, low])


def pulses(t, edges, ramp=10 * PS, top=VDD):
    """Pulses from (rise, fall) mid-level times. A None end holds the pulse high there."""
    xs, ys = [], []
    for rise, fall in edges:
        if rise is None:
            xs += [t[0]]
            ys += [top]
        else:
            xs += [rise - ramp / 2, rise + ramp / 2]
            ys += [0.0, top]
        if fall is None:
            xs += [t[-1]]
            ys += [top]
        else:
            xs += [fall - ramp / 2, fall + ramp / 2]
            ys += [top, 0.0]
    return np.interp(t, xs, ys)


def decay(n, e0, gain, settled=3 * PS):
    return settled + e0 * (1 - gain) ** np.arange(n)


# Crossings

def test_crossings_trapezoid_clock():
    t = np.arange(0, 3 * NS, 0.9 * PS)
    delay, period, rise, high, fall = 37.3 * PS, 250 * PS, 30 * PS, 90 * PS, 20 * PS
    v = trapezoid(t, period, delay, rise, high, fall)
    n = np.arange(12)

    np.testing.assert_allclose(crossings(t, v, VDD / 2, "rise"),
                               delay + n * period + rise / 2, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(crossings(t, v, VDD / 2, "fall"),
                               delay + n * period + rise + high + fall / 2, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(crossings(t, v, 0.3 * VDD),
                               delay + n * period + 0.3 * rise, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(crossings(t, v, 0.3 * VDD, "fall"),
                               delay + n * period + rise + high + 0.7 * fall, rtol=0, atol=0.01 * PS)


def test_crossings_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.35, 0.7, 0.35, 0.0])
    assert crossings(t, v, 0.35, "rise").tolist() == [1.0]
    assert crossings(t, v, 0.35, "fall").tolist() == [3.0]


def test_crossings_flat_signal_has_none():
    t = np.linspace(0, 1 * NS, 50)
    assert crossings(t, np.zeros_like(t), VDD / 2).size == 0


GOOD_T = np.linspace(0, 1 * NS, 101)
GOOD_V = trapezoid(GOOD_T, 250 * PS, 0, 20 * PS, 100 * PS, 20 * PS)


@pytest.mark.parametrize("t, v, level, edge", [
    ([], [], VDD / 2, "rise"),
    (GOOD_T, GOOD_V[:-1], VDD / 2, "rise"),
    (GOOD_T, np.where(GOOD_T > 0.5 * NS, np.nan, GOOD_V), VDD / 2, "rise"),
    (np.where(GOOD_T > 0.5 * NS, np.nan, GOOD_T), GOOD_V, VDD / 2, "rise"),
    (GOOD_T[::-1], GOOD_V, VDD / 2, "rise"),
    (np.vstack([GOOD_T, GOOD_T]), np.vstack([GOOD_V, GOOD_V]), VDD / 2, "rise"),
    (GOOD_T, GOOD_V, np.nan, "rise"),
    (GOOD_T, GOOD_V, VDD / 2, "both"),
    (GOOD_T, GOOD_V, VDD / 2, "Rise"),
])
def test_crossings_garbled(t, v, level, edge):
    with pytest.raises(ValueError):
        crossings(t, v, level, edge)


# Frequency

def test_frequency_of_clock():
    t = np.arange(0, 3 * NS, 0.9 * PS)
    v = trapezoid(t, 250 * PS, 37.3 * PS, 30 * PS, 90 * PS, 20 * PS)
    assert frequency(t, v, VDD / 2) == pytest.approx(4e9, rel=1e-9)


def test_frequency_skips_start():
    rises = [0.1 * NS, 0.5 * NS] + list(0.8 * NS + 250 * PS * np.arange(8))
    t = np.arange(0, 3 * NS, 1 * PS)
    v = pulses(t, [(r, r + 100 * PS) for r in rises])
    assert frequency(t, v, VDD / 2, skip=2) == pytest.approx(4e9, rel=1e-9)
    assert frequency(t, v, VDD / 2, skip=0) == pytest.approx(9 / (2.45 * NS), rel=1e-9)


def test_frequency_too_few_edges():
    t = np.arange(0, 1 * NS, 1 * PS)
    v = pulses(t, [(r, r + 100 * PS) for r in (0.1 * NS, 0.35 * NS, 0.6 * NS, 0.85 * NS)])
    assert frequency(t, v, VDD / 2, skip=1) == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(ValueError):
        frequency(t, v, VDD / 2, skip=2)
    with pytest.raises(ValueError):
        frequency(t, v, VDD / 2, skip=-1)
    with pytest.raises(ValueError):
        frequency(t, np.zeros_like(t), VDD / 2)


# Window errors

def window_bench(first, second):
    t = np.arange(0, 10 * NS, 0.5 * PS)
    refs = [1 * NS, 3 * NS, 5 * NS, 7 * NS]
    errors = [first, second, None, 2 * PS]

    ref_edges = [(0.15 * NS, 0.4 * NS)] + [(r, r + 1 * NS) for r in refs] + [(9.95 * NS, None)]
    sel_edges = ([(None, 0.3 * NS)] + [(r - 100 * PS, r + 150 * PS) for r in refs]
                 + [(7.9 * NS, 8.15 * NS), (9.9 * NS, None)])
    fb_edges = [(0.16 * NS, 0.2 * NS), (8.05 * NS, 8.1 * NS), (9.96 * NS, None)]
    for r, e in zip(refs, errors):
        ring = [r - 250 * PS, r + 250 * PS] if e is None else [r + e - 250 * PS, r + e, r + e + 250 * PS]
        fb_edges += [(x, x + 100 * PS) for x in ring]
    fb_edges.sort()
    # A second fb edge in the last full window, after the one that counts
    fb_edges.append((7 * NS + 120 * PS, 7 * NS + 140 * PS))
    fb_edges.sort()

    return t, pulses(t, ref_edges), pulses(t, fb_edges), pulses(t, sel_edges)


@pytest.mark.parametrize("first, second", [(5 * PS, -7 * PS), (-7 * PS, 5 * PS)])
def test_window_errors(first, second):
    t, ref, fb, sel = window_bench(first, second)
    times, errors = window_errors(t, ref, fb, sel, VDD / 2)

    np.testing.assert_allclose(times, [1 * NS, 3 * NS, 5 * NS, 7 * NS, 7.9 * NS], rtol=0, atol=0.01 * PS)
    assert errors.shape == (5,)
    assert errors[0] == pytest.approx(first, abs=0.01 * PS)
    assert errors[1] == pytest.approx(second, abs=0.01 * PS)
    assert np.isnan(errors[2])
    assert errors[3] == pytest.approx(2 * PS, abs=0.01 * PS)
    assert np.isnan(errors[4])


def test_window_errors_garbled():
    t, ref, fb, sel = window_bench(5 * PS, -7 * PS)
    with pytest.raises(ValueError):
        window_errors(t, ref, fb[:-1], sel, VDD / 2)
    with pytest.raises(ValueError):
        window_errors(t, ref, fb, np.where(t > 5 * NS, np.nan, sel), VDD / 2)
    with pytest.raises(ValueError):
        window_errors(t[::-1], ref, fb, sel, VDD / 2)
    with pytest.raises(ValueError):
        window_errors([], [], [], [], VDD / 2)


def test_window_errors_no_complete_window():
    t, ref, fb, _ = window_bench(5 * PS, -7 * PS)
    with pytest.raises(ValueError):
        window_errors(t, ref, fb, np.zeros_like(t), VDD / 2)
    with pytest.raises(ValueError):
        window_errors(t, ref, fb, pulses(t, [(None, 0.3 * NS), (9.9 * NS, None)]), VDD / 2)


# Lock time

def windows(n):
    return 1 * NS + 2 * NS * np.arange(n)


@pytest.mark.parametrize("e0", [40 * PS, -40 * PS])
def test_lock_time_decay(e0):
    # |40 ps| * 0.844^k first drops below 2 ps at k = 18 (1.89 ps, against 2.24 ps at 17)
    errors = decay(60, e0, 0.156)
    assert lock_time(windows(60), errors) == windows(60)[18]


def test_lock_time_needs_hold():
    assert lock_time(windows(39), decay(39, 40 * PS, 0.156)) == windows(39)[18]
    assert lock_time(windows(38), decay(38, 40 * PS, 0.156)) is None


@pytest.mark.parametrize("late, later", [(2.5 * PS, -2.6 * PS), (-2.6 * PS, 2.5 * PS)])
def test_lock_time_after_last_excursion(late, later):
    errors = decay(60, 40 * PS, 0.156)
    errors[25] += late
    errors[30] += later
    assert lock_time(windows(60), errors) == windows(60)[31]


def test_lock_time_missing_edge_is_outside():
    errors = decay(60, 40 * PS, 0.156)
    errors[33] = np.nan
    assert lock_time(windows(60), errors) == windows(60)[34]
    errors[-1] = np.nan
    assert lock_time(windows(60), errors) is None


def test_lock_time_never_settles():
    errors = 3 * PS * (-1.0) ** np.arange(60)
    assert lock_time(windows(60), errors) is None


def test_lock_time_garbled():
    errors = decay(60, 40 * PS, 0.156)
    with pytest.raises(ValueError):
        lock_time(windows(59), errors)
    with pytest.raises(ValueError):
        lock_time(windows(60)[::-1], errors)
    with pytest.raises(ValueError):
        lock_time(np.where(np.arange(60) == 7, np.nan, windows(60)), errors)
    with pytest.raises(ValueError):
        lock_time([], [])


# Injected error

def edge_train(steps, tail_step):
    """Output edges, 250 ps apart, with each injected period changed by steps[n]."""
    period = 250 * PS
    edges, refs = [0.5 * NS], []
    for step in list(steps) + [tail_step]:
        injected = edges[-1] + period + step
        refs.append(injected - 20 * PS)
        edges += list(injected + period * np.arange(8))
    return np.array(edges), np.array(refs)


@pytest.mark.parametrize("step", [3 * PS, -3 * PS])
def test_injected_error(step):
    # Only the last ten usable cycles count, so neither the early cycles
    # nor the final reference edge, which has no cycle after it, may leak in
    edges, refs = edge_train([10 * PS] * 3 + [step] * 10, 20 * PS)
    assert injected_error(edges, refs) == pytest.approx(step, abs=1e-3 * PS)
    assert injected_error(edges, refs, cycles=13) == pytest.approx((30 * PS + 10 * step) / 13, abs=1e-3 * PS)


def test_injected_error_too_few_cycles():
    edges, refs = edge_train([3 * PS] * 13, 3 * PS)
    with pytest.raises(ValueError):
        injected_error(edges, refs, cycles=14)
    with pytest.raises(ValueError):
        injected_error(edges[edges < refs[9]], refs)


def test_injected_error_garbled():
    edges, refs = edge_train([3 * PS] * 13, 3 * PS)
    with pytest.raises(ValueError):
        injected_error(edges[::-1], refs)
    with pytest.raises(ValueError):
        injected_error(np.where(np.arange(edges.size) == 40, np.nan, edges), refs)
    with pytest.raises(ValueError):
        injected_error(edges, [])
    with pytest.raises(ValueError):
        injected_error([], refs)


# Power

def supply_current(t):
    return trapezoid(t, 1 * NS, 0, 100 * PS, 400 * PS, 100 * PS, low=0.2e-3, top=1.2e-3)


@pytest.mark.parametrize("start, stop, current", [
    (0.255 * NS, 3.255 * NS, 0.7e-3),
    (0.105 * NS, 0.495 * NS, 1.2e-3),
    (0.6 * NS, 1.0 * NS, 0.2e-3),
    (0.005 * NS, 0.105 * NS, 0.74875e-3),
])
def test_mean_power(start, stop, current):
    t = np.arange(0, 5 * NS + 1 * PS, 10 * PS)
    assert mean_power(t, supply_current(t), VDD, start, stop) == pytest.approx(VDD * current, rel=1e-9)


@pytest.mark.parametrize("start, stop", [
    (2 * NS, 1 * NS),
    (1 * NS, 1 * NS),
    (-0.1 * NS, 1 * NS),
    (1 * NS, 5.1 * NS),
])
def test_mean_power_bad_window(start, stop):
    t = np.arange(0, 5 * NS + 1 * PS, 10 * PS)
    with pytest.raises(ValueError):
        mean_power(t, supply_current(t), VDD, start, stop)


def test_mean_power_garbled():
    t = np.arange(0, 5 * NS + 1 * PS, 10 * PS)
    i = supply_current(t)
    with pytest.raises(ValueError):
        mean_power(t, np.where(t > 2 * NS, np.nan, i), VDD, 0, 4 * NS)
    with pytest.raises(ValueError):
        mean_power(t, i[:-1], VDD, 0, 4 * NS)
    with pytest.raises(ValueError):
        mean_power(t, i, np.nan, 0, 4 * NS)
    with pytest.raises(ValueError):
        mean_power(t, i, 0.0, 0, 4 * NS)
    with pytest.raises(ValueError):
        mean_power([], [], VDD, 0, 4 * NS)


# Loop gain

@pytest.mark.parametrize("e0", [40 * PS, -40 * PS])
def test_loop_gain_decay(e0):
    assert loop_gain(decay(60, e0, 0.156)) == pytest.approx(0.156, abs=1e-3)


def test_loop_gain_unsettled():
    # 30 cycles of G = 0.1 toward -10 ps: the tail mean is still 2 ps off e_inf
    errors = -10 * PS + 80 * PS * 0.9 ** np.arange(30)
    assert loop_gain(errors) == pytest.approx(0.1, abs=1e-3)
    assert loop_gain(-errors) == pytest.approx(0.1, abs=1e-3)


def test_loop_gain_ringing():
    assert loop_gain(decay(60, 40 * PS, 1.5)) == pytest.approx(1.5, abs=1e-3)


def test_loop_gain_growth():
    # A missing window separates the growth from the settled tail
    growth = 3 * PS + 4 * PS * 1.156 ** np.arange(20)
    errors = np.concatenate([growth, [np.nan], np.full(10, 3 * PS)])
    assert loop_gain(errors) == pytest.approx(-0.156, abs=1e-3)


def test_decay_start_after_a_jump_away():
    # a start that jumps away once and then decays with G = 0.16 toward -10 ps
    tail = -10 * PS + 54 * PS * 0.84 ** np.arange(40)
    errors = np.concatenate([[55 * PS, 27 * PS], tail])
    start = decay_start(errors, -10 * PS)
    assert start == 2
    assert loop_gain(errors[start:]) == pytest.approx(0.16, abs=1e-3)
    # a clean decay starts at once, a ringing one too
    assert decay_start(decay(60, 40 * PS, 0.156), 3 * PS) == 0
    assert decay_start(decay(60, 40 * PS, 1.5), 3 * PS) == 0
    # a missing window: the decay starts after it
    errors = decay(30, 40 * PS, 0.2)
    errors[3] = np.nan
    assert decay_start(errors, 3 * PS) == 4


def test_loop_gain_too_few_pairs():
    errors = decay(60, 40 * PS, 0.156)
    with pytest.raises(ValueError):
        loop_gain(np.full(60, 3 * PS))
    with pytest.raises(ValueError):
        loop_gain(decay(60, 40 * PS, 0.156), floor=30 * PS)
    with pytest.raises(ValueError):
        loop_gain(errors[:10])
    errors[-3] = np.nan
    with pytest.raises(ValueError):
        loop_gain(errors)
    with pytest.raises(ValueError):
        loop_gain([])
    with pytest.raises(ValueError):
        loop_gain(np.vstack([errors, errors]))


# Bandwidth

@pytest.mark.parametrize("gain, mhz", [(0.0956, 8.0), (0.2677, 25.0)])
def test_bandwidth(gain, mhz):
    assert bandwidth_hz(gain) / 1e6 == pytest.approx(mhz, abs=0.01)
    assert bandwidth_hz(gain, f_ref=250e6) / 1e6 == pytest.approx(mhz / 2, abs=0.005)


@pytest.mark.parametrize("gain", [0.01, 0.156, 0.5, 0.8])
def test_bandwidth_is_minus_3_db(gain):
    z = np.exp(2j * math.pi * bandwidth_hz(gain) / 500e6)
    response = gain / (z - (1 - gain))
    assert abs(response) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("gain", [0.0, -0.1, 0.9, 1.0, 1.5, 2.0, 2.5, math.nan])
def test_bandwidth_out_of_range(gain):
    with pytest.raises(ValueError):
        bandwidth_hz(gain)


# Baseline of a settling step run

def test_settling_baseline_carries_an_exponential_on():
    k = np.arange(42)
    v = 0.3266 - 0.004 * 0.9 ** k
    ahead = settling_baseline(v[:12], 30)
    assert ahead == pytest.approx(v[12:], abs=1e-9)


def test_settling_baseline_ignores_noise_on_a_settled_level():
    k = np.arange(12)
    v = 0.3494 - 0.0008 * 0.7 ** k + 2e-6 * (-1) ** k
    ahead = settling_baseline(v, 30)
    assert ahead == pytest.approx(np.full(30, 0.3494), abs=1e-5)


def test_settling_baseline_of_a_flat_run_is_its_mean():
    assert settling_baseline(np.full(12, 0.32), 5) == pytest.approx(np.full(5, 0.32))


def test_settling_baseline_refuses_what_does_not_settle():
    k = np.arange(12)
    with pytest.raises(ValueError):
        settling_baseline(0.3 + 0.001 * 1.1 ** k, 5)
    with pytest.raises(ValueError):
        settling_baseline(0.3 + 0.001 * (-0.5) ** k, 5)
    with pytest.raises(ValueError):
        settling_baseline([0.3, 0.31, 0.32], 5)


def test_settling_baseline_floor_takes_small_steps_as_noise():
    k = np.arange(8)
    v = 0.33 + 4e-5 * (-1) ** k
    v[0] = 0.3296
    with pytest.raises(ValueError):
        settling_baseline(v, 5)
    assert settling_baseline(v, 5, floor=1e-4) == pytest.approx(np.full(5, v[1:].mean()))
    assert settling_baseline(v[1:], 5, floor=1e-4) == pytest.approx(np.full(5, v[1:].mean()))
    with pytest.raises(ValueError):
        settling_baseline(v, 5, floor=-1e-4)


def test_settling_baseline_floor_keeps_a_real_settling():
    k = np.arange(42)
    v = 0.3266 - 0.004 * 0.9 ** k
    assert settling_baseline(v[:12], 30, floor=1e-5) == pytest.approx(v[12:], abs=1e-9)


# Charge of one window

def _window_run(step_at=3.2e-9, moved=7e-4):
    t = np.linspace(0, 6e-9, 6001)
    sel = np.where((t > 3e-9) & (t < 3.5e-9), 0.7, 0.0)
    v = 0.33 + moved * np.clip((t - step_at) / 50e-12, 0, 1)
    return t, v, sel


def test_window_step_reads_the_move_inside_the_window():
    t, v, sel = _window_run()
    assert window_step(t, v, sel, 0.35, 3.1e-9) == pytest.approx(7e-4, rel=1e-6)
    t, v, sel = _window_run(moved=-3e-4)
    assert window_step(t, v, sel, 0.35, 3.1e-9) == pytest.approx(-3e-4, rel=1e-6)


def test_window_step_leaves_out_moves_outside_the_window():
    t, v, sel = _window_run(step_at=4.5e-9)
    assert window_step(t, v, sel, 0.35, 3.1e-9) == pytest.approx(0.0, abs=1e-12)
    t, v, sel = _window_run(step_at=1.5e-9)
    assert window_step(t, v, sel, 0.35, 3.1e-9) == pytest.approx(0.0, abs=1e-12)


def test_window_step_refuses_a_missing_or_open_window():
    t, v, sel = _window_run()
    with pytest.raises(ValueError):
        window_step(t, v, sel, 0.35, 2e-9)
    with pytest.raises(ValueError):
        window_step(t, v, np.where(t > 3e-9, 0.7, 0.0), 0.35, 3.1e-9)
    with pytest.raises(ValueError):
        window_step(t[:3600], v[:3600], sel[:3600], 0.35, 3.1e-9)


# Start of the settling before a step

def test_settling_start_skips_a_first_kick_the_other_way():
    v = np.array([0.2948, 0.2947, 0.2950, 0.2953, 0.2955, 0.2956, 0.2957])
    assert settling_start(v, 1e-5) == 1
    assert settling_start(v[::-1], 1e-5) == 5


def test_settling_start_of_a_one_way_settling_is_its_first_sample():
    k = np.arange(10)
    assert settling_start(0.33 - 0.001 * 0.8 ** k, 1e-6) == 0
    assert settling_start(0.33 + 0.001 * 0.8 ** k, 1e-6) == 0


def test_settling_start_lets_noise_under_the_floor_take_either_sign():
    v = np.array([0.30, 0.31, 0.315, 0.31501, 0.31499, 0.31502])
    assert settling_start(v, 1e-4) == 0
    assert settling_start(v, 1e-6) == 4


def test_settling_start_refuses_bad_input():
    with pytest.raises(ValueError):
        settling_start([0.3], 0.0)
    with pytest.raises(ValueError):
        settling_start([0.3, np.nan, 0.31], 0.0)
    with pytest.raises(ValueError):
        settling_start([0.3, 0.31, 0.32], -1e-4)
