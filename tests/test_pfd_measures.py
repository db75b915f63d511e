"""Known-answer tests for the detector bench's stimulus and measurements."""

from types import SimpleNamespace

import numpy as np
import pytest

import pfd
from spicekit import BenchError


def test_schedule_pair_window_encloses_both_edges():
    ref, fb, windows = pfd.schedule([10, -20], preset_cycles=1)
    first = pfd.FIRST_EDGE + pfd.REF_PERIOD
    assert ref[1][0] == pytest.approx(first)
    assert min(start for start, _ in fb if start > first - 1e-10) == pytest.approx(first + 10e-12)
    assert windows[0] == pytest.approx((first - pfd.SEL_LEAD, first + 10e-12 + pfd.SEL_LAG))
    second = first + pfd.REF_PERIOD
    assert windows[1] == pytest.approx((second - 20e-12 - pfd.SEL_LEAD, second + pfd.SEL_LAG))


def test_schedule_one_sided_windows():
    ref, fb, windows = pfd.schedule(["ref", "fb"], preset_cycles=1)
    ref_alone, fb_alone = windows
    assert ref_alone[1] - ref_alone[0] == pytest.approx(pfd.FALLBACK)
    # a reference edge and no fb edge in the first window
    assert any(ref_alone[0] < start < ref_alone[1] for start, _ in ref)
    assert not any(ref_alone[0] < start < ref_alone[1] for start, _ in fb)
    # no reference pulse in the second, and fb rises once and stays high through it
    assert not any(fb_alone[0] < start < fb_alone[1] for start, _ in ref)
    rising = [(start, stop) for start, stop in fb if fb_alone[0] < start < fb_alone[1]]
    assert len(rising) == 1 and rising[0][1] > fb_alone[1]


def test_schedule_ring_restarts_after_a_one_sided_window_and_stops_before_the_next_cycle():
    _, fb, windows = pfd.schedule(["ref", -85], preset_cycles=1)
    closes = windows[0][1]
    following = pfd.FIRST_EDGE + 2 * pfd.REF_PERIOD - 85e-12
    between = [span for span in fb if closes < span[0] < following]
    restart = closes + 30e-12
    np.testing.assert_allclose(between, [(restart, restart + pfd.RING_PERIOD / 2),
                                         (restart + pfd.RING_PERIOD, restart + 1.5 * pfd.RING_PERIOD)],
                               rtol=0, atol=1e-15)
    assert min(start for start, _ in fb if start > between[-1][1]) == pytest.approx(following)


def test_schedule_overlapping_pulses_fail():
    with pytest.raises(BenchError):
        pfd.schedule([900, -900], preset_cycles=0)


def test_schedule_fb_runs_a_ring_period_either_side_of_the_window_edge():
    _, fb, windows = pfd.schedule([0, 10], preset_cycles=1)
    second = pfd.FIRST_EDGE + 2 * pfd.REF_PERIOD + 10e-12
    near = [span for span in fb if windows[1][0] - 0.3e-9 < span[0] < windows[1][1] + 0.3e-9]
    np.testing.assert_allclose(near, [(second - pfd.RING_PERIOD, second - pfd.RING_PERIOD / 2),
                                      (second, second + pfd.RING_PERIOD / 2),
                                      (second + pfd.RING_PERIOD, second + 1.5 * pfd.RING_PERIOD)],
                               rtol=0, atol=1e-15)
    # the edge after the window comes after the close
    assert near[2][0] > windows[1][1]


def pulses(spans, t):
    return np.where(np.any([(t >= a) & (t < b) for a, b in spans], axis=0), 0.7, 0.0)


def test_pulse_widths_known_answer():
    t = np.arange(0, 3e-9, 0.5e-12)
    wave = pulses([(0.2e-9, 0.25e-9), (2.1e-9, 2.23e-9)], t)
    widths = pfd.pulse_widths(t, wave, 0.35, np.array([0.1e-9, 1.1e-9, 2.0e-9]), np.array([0.4e-9, 1.4e-9, 2.4e-9]))
    assert widths == pytest.approx([50e-12, 0.0, 130e-12], abs=1e-12)


def test_pulse_widths_two_pulses_or_a_cut_pulse_fail():
    t = np.arange(0, 1e-9, 0.5e-12)
    wave = pulses([(0.2e-9, 0.25e-9), (0.3e-9, 0.32e-9)], t)
    with pytest.raises(BenchError):
        pfd.pulse_widths(t, wave, 0.35, np.array([0.1e-9]), np.array([0.4e-9]))
    # a pulse already high when the window opens shows only its fall
    wave = pulses([(0.0, 0.25e-9)], t)
    with pytest.raises(BenchError):
        pfd.pulse_widths(t, wave, 0.35, np.array([0.1e-9]), np.array([0.4e-9]))


def test_window_edges_both_signs_and_orders():
    errors = np.array([0, 10, -10, 20, -20, 30, -30], dtype=float)
    far = np.array([0, 0, 0, 1, 0, 1, 1], dtype=bool)
    bounds = pfd.window_edges(errors, far)
    assert bounds[1] == (10, 20)
    assert bounds[-1] == (20, 30)
    order = np.arange(errors.size)[::-1]
    assert pfd.window_edges(errors[order], far[order]) == bounds


def test_window_edges_bad_flags_fail():
    errors = np.array([10, 20, 30, -10, -20, -30], dtype=float)
    with pytest.raises(BenchError):
        pfd.window_edges(errors, np.array([0, 1, 0, 0, 1, 1], dtype=bool))
    with pytest.raises(BenchError):
        pfd.window_edges(errors, np.array([0, 0, 0, 0, 1, 1], dtype=bool))


ERRORS = np.array([0, 3, -3, 8, -8, 15, -15, 25, -25, 40, -40, 60, -60, 85, -85], dtype=float)


def test_gain_figures_known_answer_and_sign():
    step = 0.2e-3 * (ERRORS + 2.0)
    slope, offset, dead_zone = pfd.gain_figures(ERRORS, step)
    assert slope == pytest.approx(0.2e-3)
    assert offset == pytest.approx(-2.0)
    assert dead_zone == pytest.approx(0.0, abs=1e-9)
    # a pump that pushes the wrong way keeps its negative gain
    slope, offset, _ = pfd.gain_figures(ERRORS, -step)
    assert slope == pytest.approx(-0.2e-3)
    assert offset == pytest.approx(-2.0)


def test_gain_figures_dead_zone():
    # no charge within 5 ps of zero: the outer lines cross zero 10 ps apart
    step = 0.2e-3 * np.sign(ERRORS) * np.clip(np.abs(ERRORS) - 5, 0, None)
    _, _, dead_zone = pfd.gain_figures(ERRORS, step)
    assert dead_zone == pytest.approx(10.0)


def test_gain_figures_too_few_points_fail():
    with pytest.raises(BenchError):
        pfd.gain_figures(np.array([0, 3, 8, 40.0]), np.array([0, 1, 2, 9.0]))


def test_linear_range_finds_the_cut():
    step = 0.2e-3 * np.clip(ERRORS, -62, 62)
    assert pfd.linear_range(ERRORS, step, 0.2e-3, 0.0) == 60
    assert pfd.linear_range(ERRORS, 0.2e-3 * ERRORS, 0.2e-3, 0.0) == 85
    # a short on one side alone still stops the range
    step = 0.2e-3 * np.clip(ERRORS, -30, 200)
    assert pfd.linear_range(ERRORS, step, 0.2e-3, 0.0) == pfd.GAIN_FIT_PS


def test_window_results_missing_file_fails(tmp_path):
    corner = SimpleNamespace(dir=tmp_path, vdd=0.7)
    with pytest.raises(BenchError):
        pfd.window_results(corner, "absent", [(0.0, 1e-9)])
