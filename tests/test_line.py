"""Known-answer tests for the delay-line bench measurements."""

import numpy as np
import pytest

import line

CODES = line.CODES


def clock(periods, step=0.5e-12, vdd=0.7):
    """A square wave whose successive periods are the given list."""
    edges = np.concatenate(([20e-12], 20e-12 + np.cumsum(periods)))
    t = np.arange(0, edges[-1] + 50e-12, step)
    phase = np.searchsorted(edges, t, side="right") - 1
    start = edges[np.clip(phase, 0, len(periods) - 1)]
    length = np.asarray(periods)[np.clip(phase, 0, len(periods) - 1)]
    high = (phase >= 0) & ((t - start) < length / 2)
    return t, np.where(high, vdd, 0.0)


def bands(step=2e-12, carry=None, fine=0.10):
    """Periods at 0.3, 0.5 and 0.7 vdd for the bench's codes, one carry optionally made larger."""
    mid = np.array([150e-12 + code * step for code in CODES])
    if carry is not None:
        mid[CODES.index(carry):] += 2 * step
    return mid * (1 + fine / 2), mid, mid * (1 - fine / 2)


def test_period_known_answer_uses_settled_cycles():
    # the first cycles run slow, as the floating switch nodes settle
    t, v = clock([262e-12, 255e-12] + [250e-12] * 6)
    assert line.period(t, v, 0.35) == pytest.approx(250e-12, rel=1e-4)


def test_period_too_few_cycles_fails():
    t, v = clock([250e-12] * 4)
    with pytest.raises(ValueError):
        line.period(t, v, 0.35)


def test_period_garbled_waveform_fails():
    t, v = clock([250e-12] * 8)
    v[100] = np.nan
    with pytest.raises(ValueError):
        line.period(t, v, 0.35)


def test_band_figures_known_answer():
    slow, mid, fast = bands()
    figures = line.band_figures(CODES, slow, mid, fast)

    # fine range (1/0.95 - 1/1.05) of mid-rail, about 10.03 %
    assert figures["fine_pct_min"] == pytest.approx((1 / 0.95 - 1 / 1.05) * 100, rel=1e-9)
    assert figures["f_lowest_ghz"] == pytest.approx(1 / slow[-1] / 1e9)
    assert figures["f_highest_ghz"] == pytest.approx(1 / fast[0] / 1e9)
    assert figures["step_ratio_min"] == pytest.approx(1.0)
    assert figures["step_ratio_max"] == pytest.approx(1.0)

    # the first pair has the shortest period and so the least overlap
    t0, t1 = mid[0], mid[1]
    expected = (1 / fast[1] - 1 / slow[0]) / (1 / t0 - 1 / t1)
    assert figures["overlap_steps"] == pytest.approx(expected, rel=1e-9)
    assert figures["overlap_pair"] == (0, 1)

    # one step and one count of the search against the fine range: tightest at code 1,
    # where the first step and a count are the largest share of the frequency
    fine = (1 / fast[1] - 1 / slow[1]) * t1
    reach = (1 / t0 - 1 / t1) * t1 + t1 / line.COUNT_WINDOW
    assert figures["fine_margin"] == pytest.approx(fine / (2 * reach), rel=1e-9)
    assert figures["fine_margin_code"] == 1


@pytest.mark.parametrize("carry", [8, 32])
def test_band_figures_finds_the_worst_carry_either_way(carry):
    slow, mid, fast = bands(step=1e-12, carry=carry, fine=0.04)
    figures = line.band_figures(CODES, slow, mid, fast)
    assert figures["overlap_pair"] == (carry - 1, carry)
    # the carry moves three ordinary steps against a mean step of 65/63
    assert figures["step_ratio_max"] == pytest.approx(3 * 63 / 65, rel=1e-9)
    assert figures["step_ratio_min"] == pytest.approx(63 / 65, rel=1e-9)


def test_band_figures_reversed_step_fails():
    slow, mid, fast = bands()
    i = CODES.index(16)
    mid[i] = mid[i - 1] - 1e-12
    with pytest.raises(ValueError):
        line.band_figures(CODES, slow, mid, fast)


@pytest.mark.parametrize("garble", ["short", "nan", "negative", "no63"])
def test_band_figures_garbled_input_fails(garble):
    slow, mid, fast = bands()
    codes = list(CODES)
    if garble == "short":
        mid = mid[:-1]
    elif garble == "nan":
        fast[3] = np.nan
    elif garble == "negative":
        slow[2] = -slow[2]
    else:
        codes[-1] = 62
    with pytest.raises(ValueError):
        line.band_figures(codes, slow, mid, fast)


def test_lock_vctrl_known_answer_and_outside():
    # a straight line from 3.8 GHz at 0.21 V to 4.4 GHz at 0.49 V reaches 4.0 GHz at 0.3033 V
    volts = [0.21, 0.35, 0.49]
    freqs = [3.8e9, 4.1e9, 4.4e9]
    assert line.lock_vctrl(volts, freqs, 4.0e9) == pytest.approx(0.21 + 0.28 / 3, abs=1e-6)
    assert line.lock_vctrl(volts, freqs, 4.5e9) is None
    assert line.lock_vctrl(volts, freqs, 3.7e9) is None


def test_lock_vctrl_bad_curve_fails():
    with pytest.raises(ValueError):
        line.lock_vctrl([0.21, 0.35, 0.49], [4.0e9, 3.9e9, 4.2e9], 4.0e9)
    with pytest.raises(ValueError):
        line.lock_vctrl([0.21, 0.49], [3.9e9, 4.2e9], 4.0e9)


def test_sensitivity_sign_and_size():
    # the period falls by 2 % over 0.02 V: -1 per volt; the other order gives +1
    assert line.sensitivity(1.01e-9, 0.99e-9, 0.01, 1e-9) == pytest.approx(-1.0)
    assert line.sensitivity(0.99e-9, 1.01e-9, 0.01, 1e-9) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        line.sensitivity(1.01e-9, 0.99e-9, 0.0, 1e-9)


def test_pump_current_sign_and_window():
    t = np.linspace(0, 2e-9, 201)
    # ngspice gives a sourced current as negative; the first half is start-up
    current = np.where(t > 1e-9, -12e-6, -40e-6)
    assert line.pump_current({"time": t, "ipump": current}) == pytest.approx(12e-6, rel=1e-3)
