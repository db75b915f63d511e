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


WIDTHS = (40e-12, 120e-12)


def pulse_charges(up, dn, pair, edge=0.3e-15):
    """Charges into vctrl of pulses of each kind at both widths, each with the same edge charge."""
    charges = {}
    for width in WIDTHS:
        charges[("up", width)] = up * width + edge
        charges[("dn", width)] = -dn * width + edge
        charges[("pair", width)] = pair * width + 2 * edge
    return charges


def test_pulse_currents_known_answer_and_edges_drop_out():
    currents = pfd.pulse_currents(pulse_charges(16e-6, 17e-6, -0.1e-6), WIDTHS)
    assert currents["up"] == pytest.approx(16e-6, rel=1e-9)
    assert currents["dn"] == pytest.approx(-17e-6, rel=1e-9)
    assert currents["pair"] == pytest.approx(-0.1e-6, rel=1e-9)


def test_pulse_currents_missing_charge_or_bad_widths_fail():
    charges = pulse_charges(16e-6, 17e-6, 0.0)
    del charges[("dn", WIDTHS[1])]
    with pytest.raises(BenchError):
        pfd.pulse_currents(charges, WIDTHS)
    charges = pulse_charges(16e-6, 17e-6, 0.0)
    charges[("pair", WIDTHS[0])] = float("nan")
    with pytest.raises(BenchError):
        pfd.pulse_currents(charges, WIDTHS)
    with pytest.raises(BenchError):
        pfd.pulse_currents(pulse_charges(16e-6, 17e-6, 0.0), WIDTHS[::-1])


def test_pump_currents_down_from_the_pair_and_mismatch_sign():
    # the pair leaves 0.4 uA net down, so the down current is 0.4 uA above the up current
    pump = pfd.pump_currents({"up": 20e-6, "dn": -22e-6, "pair": -0.4e-6}, 10e-6)
    assert pump["up"] == pytest.approx(20e-6)
    assert pump["down"] == pytest.approx(20.4e-6)
    assert pump["down_alone"] == pytest.approx(22e-6)
    assert pump["mismatch_pct"] == pytest.approx(200 * -0.4 / 40.4)
    assert pump["per_icp"] == pytest.approx(2.02)
    # the other way round
    pump = pfd.pump_currents({"up": 20.4e-6, "dn": -22e-6, "pair": 0.4e-6}, 5e-6)
    assert pump["mismatch_pct"] == pytest.approx(200 * 0.4 / 40.4)
    assert pump["per_icp"] == pytest.approx(4.04)


def test_pump_currents_keep_the_sign_of_a_swapped_pump():
    pump = pfd.pump_currents({"up": -20e-6, "dn": 20e-6, "pair": 0.0}, 10e-6)
    assert pump["up"] < 0 and pump["down"] < 0 and pump["per_icp"] == pytest.approx(-2.0)


def test_pump_currents_without_current_fail():
    with pytest.raises(BenchError):
        pfd.pump_currents({"up": 20e-6, "dn": -20e-6, "pair": 20e-6}, 10e-6)
    with pytest.raises(BenchError):
        pfd.pump_currents({"up": 20e-6, "dn": -20e-6, "pair": 0.0}, 0.0)


def kick(t, start, peak, tau):
    return np.where(t >= start, peak * np.exp(-(t - start) / tau), 0.0)


def test_tail_constant_known_answer():
    t = np.arange(0, 12e-9, 5e-12)
    assert pfd.tail_constant(t, 0.3 + kick(t, 1e-9, 5e-3, 1.5e-9), 0.9e-9, 11.9e-9) == pytest.approx(1.5e-9, rel=0.02)
    assert pfd.tail_constant(t, 0.3 - kick(t, 1e-9, 5e-3, 0.75e-9), 0.9e-9, 11.9e-9) == pytest.approx(0.75e-9, rel=0.02)


def test_tail_constant_unsettled_or_flat_fails():
    t = np.arange(0, 12e-9, 5e-12)
    # a tail of 3 ns is still beyond e^-5 of its peak 11 ns on
    with pytest.raises(BenchError):
        pfd.tail_constant(t, kick(t, 1e-9, 5e-3, 3e-9), 0.9e-9, 11.9e-9)
    with pytest.raises(BenchError):
        pfd.tail_constant(t, np.full(t.size, 0.3), 1e-9, 11.9e-9)
    with pytest.raises(BenchError):
        pfd.tail_constant(t, 0.3 + kick(t, 1e-9, 5e-3, 1e-9), 20e-9, 30e-9)


def test_quiet_drift():
    t = np.arange(0, 10e-9, 10e-12)
    wave = 0.3 + 1e-3 * np.sin(t / 2e-9)
    assert pfd.quiet_drift(t, wave, 0.0, np.pi * 1e-9) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(BenchError):
        pfd.quiet_drift(t, wave, 20e-9, 30e-9)


def test_probe_capacitance_known_answer_less_the_drift():
    charge = pfd.PROBE_CURRENT * (pfd.PROBE_STOP - pfd.PROBE_START)
    assert pfd.probe_capacitance(charge / 155e-15 + 2e-3, 2e-3) == pytest.approx(155e-15)
    assert pfd.probe_capacitance(0.1, -0.1, charge=20e-15) == pytest.approx(100e-15)


def test_probe_capacitance_no_step_fails():
    for probed, alone in [(0.0, 0.0), (0.1, 0.2), (float("nan"), 0.0)]:
        with pytest.raises(BenchError):
            pfd.probe_capacitance(probed, alone)


def test_cap_figures_missing_measure_fails():
    log = "cap_v0 = 0.35\ncap_v1 = 0.48\nref_v0 = 0.35\nref_v1 = 0.35\nleak_v0 = 0.35\n"
    with pytest.raises(BenchError):
        pfd.cap_figures(log)
    figures = pfd.cap_figures(log + "leak_v1 = 0.3499\n")
    assert figures["cap"] == pytest.approx(20e-15 / 0.13)
    assert figures["droop"] == pytest.approx(-1e-4)
