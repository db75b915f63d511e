import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit  # noqa: E402

PS = 1e-12
NS = 1e-9


# Ring periods

def test_mean_period_skips_the_settling_cycles():
    # two slow start-up cycles, then 250 ps
    edges = np.concatenate([[0.0, 270 * PS], 530 * PS + 250 * PS * np.arange(5)])
    assert fit.mean_period(edges, 2, 3) == pytest.approx(250 * PS, rel=1e-12, abs=0)
    assert fit.mean_period(edges, 0, 2) == pytest.approx(265 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("edges", [[0.0, 1e-10, 2e-10], [0.0, 2e-10, 1e-10, 3e-10, 4e-10, 5e-10],
                                   [0.0, np.nan, 2e-10, 3e-10, 4e-10, 5e-10]])
def test_mean_period_refuses_short_or_garbled_edges(edges):
    with pytest.raises(ValueError):
        fit.mean_period(edges, 2, 3)


def test_harmonic_mean_of_the_two_reference_states():
    assert fit.harmonic(300 * PS, 200 * PS) == pytest.approx(240 * PS, rel=1e-9, abs=0)
    assert fit.harmonic(200 * PS, 300 * PS) == pytest.approx(240 * PS, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        fit.harmonic(250 * PS, 0.0)


def test_band_weights_from_single_bits():
    weights = [4 * PS, 11 * PS, 26 * PS, 57 * PS, 119 * PS, 243 * PS]
    mid = {0: 200 * PS, **{1 << i: 200 * PS + w for i, w in enumerate(weights)}}
    np.testing.assert_allclose(fit.band_weights(mid), weights, rtol=1e-12)
    assert fit.band_offset(weights, 0b100101) == pytest.approx((4 + 26 + 243) * PS, rel=1e-9, abs=0)
    del mid[8]
    with pytest.raises(ValueError):
        fit.band_weights(mid)


def test_ring_table_recovers_base_and_scale():
    weights = [4 * PS, 11 * PS, 26 * PS, 57 * PS, 119 * PS, 243 * PS]
    base = {0.21: 211 * PS, 0.35: 196 * PS, 0.49: 189 * PS}
    scale = {0.21: 1.09, 0.35: 1.0, 0.49: 0.95}
    points = {}
    for v in base:
        for code in (8, 13, 19, 63):
            points[(code, v)] = base[v] + scale[v] * fit.band_offset(weights, code)
    voltages, b, s = fit.ring_table(points, weights)
    assert voltages == [0.21, 0.35, 0.49]
    np.testing.assert_allclose(b, [base[v] for v in voltages], rtol=1e-9)
    np.testing.assert_allclose(s, [scale[v] for v in voltages], rtol=1e-9)


def test_ring_table_needs_two_codes_at_each_voltage():
    weights = [1 * PS] * 6
    points = {(8, 0.35): 250 * PS, (13, 0.35): 260 * PS, (8, 0.21): 270 * PS}
    with pytest.raises(ValueError):
        fit.ring_table(points, weights)


# Pump charge

ERRORS = np.array([0, 16, -16, 22, -22, 28, -28, 40, -40]) * PS


def steps(late, early, e_off, errors=ERRORS):
    e = errors + e_off
    return np.where(e > 0, -late * e, -early * e)


@pytest.mark.parametrize("late, early", [(-2.5e8, -2.7e8), (-2.7e8, -2.5e8)])
def test_charge_fit_recovers_both_gains_and_the_offset(late, early):
    got = fit.charge_fit(ERRORS, steps(late, early, 3.3 * PS))
    np.testing.assert_allclose(got, [late, early, 3.3 * PS], rtol=1e-4, atol=1e-15)


def test_charge_fit_keeps_a_wrong_sign():
    late, early, e_off = fit.charge_fit(ERRORS, steps(2.5e8, 2.6e8, -2 * PS))
    assert late == pytest.approx(2.5e8, rel=1e-4) and early == pytest.approx(2.6e8, rel=1e-4)
    assert e_off == pytest.approx(-2 * PS, abs=1e-15)


@pytest.mark.parametrize("errors, values", [
    ([0, 16e-12, -16e-12], [0.0, 1e-3, -1e-3]),
    ([0, 16e-12, -16e-12, 22e-12, -22e-12], [0.0, 1e-3, np.nan, 2e-3, -2e-3]),
    ([0, 16e-12, -16e-12, 22e-12], [0.0, 1e-3, -1e-3]),
])
def test_charge_fit_refuses_short_or_garbled_input(errors, values):
    with pytest.raises(ValueError):
        fit.charge_fit(errors, values)


# Lock window

def test_window_edges_are_the_middle_of_each_bracket():
    errors = np.array([16, -16, 22, -22, 28, -28, 40, -40]) * PS
    far = np.abs(errors) >= np.where(errors > 0, 22 * PS, 28 * PS)
    late, early = fit.window_edges(errors, far)
    assert late == pytest.approx(19 * PS, rel=1e-9, abs=0) and early == pytest.approx(25 * PS, rel=1e-9, abs=0)
    late, early = fit.window_edges(-errors, far)
    assert late == pytest.approx(25 * PS, rel=1e-9, abs=0) and early == pytest.approx(19 * PS, rel=1e-9, abs=0)


def test_window_edges_below_the_smallest_error():
    errors = np.array([16, -16, 22, -22]) * PS
    assert fit.window_edges(errors, [True] * 4) == pytest.approx((8 * PS, 8 * PS), rel=1e-9, abs=0)


@pytest.mark.parametrize("far", [[False] * 6, [True, True, False, False, True, True]])
def test_window_edges_refuse_a_flag_that_never_sets_or_flips_back(far):
    errors = np.array([16, -16, 22, -22, 28, -28]) * PS
    with pytest.raises(ValueError):
        fit.window_edges(errors, far)


# Preset and reach

def test_preset_settling_recovers_the_time_constant():
    t = np.arange(0, 60 * NS, 0.25 * NS)
    v = np.where(t < 20 * NS, 0.21, 0.35 - 0.14 * np.exp(-(t - 20 * NS) / (2.9 * NS)))
    final, tau = fit.preset_settling(t, v, 20 * NS)
    assert final == pytest.approx(0.35, abs=1e-6)
    assert tau == pytest.approx(2.9 * NS, rel=1e-3, abs=0)


def test_preset_settling_refuses_an_unfinished_trace():
    # 12 ns after the start is 4.1 time constants: the last sample reads 2.3 mV short
    t = np.linspace(0, 32 * NS, 129)
    v = np.where(t < 20 * NS, 0.21, 0.35 - 0.14 * np.exp(-(t - 20 * NS) / (2.9 * NS)))
    with pytest.raises(ValueError, match="time constants"):
        fit.preset_settling(t, v, 20 * NS)
    final, _ = fit.preset_settling(t, v, 20 * NS, spans=4)
    assert final == pytest.approx(0.35 - 0.14 * np.exp(-12 / 2.9), abs=1e-9)


def test_preset_settling_refuses_a_flat_trace():
    t = np.arange(0, 60 * NS, 0.25 * NS)
    with pytest.raises(ValueError):
        fit.preset_settling(t, np.full(t.size, 0.3), 20 * NS)


def test_reach_where_the_current_fades():
    v = np.linspace(0.035, 0.7, 20)
    current = np.interp(v, [0.0, 0.1, 0.2, 0.6, 0.65, 0.7], [0.0, 0.0, 20e-6, 30e-6, 30e-6, 0.0])
    low, high = fit.reach(v, current, fraction=0.05)
    assert low == pytest.approx(0.14) and high == pytest.approx(0.665)
