"""The detector bench's reference stages: errors at the pins, window closes and the static offset."""

import numpy as np
import pytest

import pfd
from spicekit import BenchError

T = np.arange(0, 10e-9, 0.5e-12)


def clock(rises, width=1e-9):
    return np.where(np.any([(T >= r) & (T < r + width) for r in rises], axis=0), 0.7, 0.0)


def test_pin_errors_sign_and_missing_edge():
    ref = clock([1e-9, 3e-9, 5e-9])
    fb = clock([1.01e-9, 2.98e-9], width=0.2e-9)
    errors, held = pfd.pin_errors(T, ref, fb, 0.35, [0.9e-9, 2.9e-9, 4.9e-9], [1.2e-9, 3.2e-9, 5.2e-9])
    assert errors[:2] == pytest.approx([10e-12, -20e-12], abs=1e-12)
    # from the later edge to the close: fb in the first window, ref in the second
    assert held[:2] == pytest.approx([190e-12, 200e-12], abs=1e-12)
    assert np.isnan(errors[2]) and np.isnan(held[2])


def test_check_pins_returns_ps_and_refuses_a_lost_edge():
    errors, shift = pfd.check_pins("x", [0, 10], np.array([0.4e-12, 11e-12]))
    assert errors == pytest.approx([0.4, 11.0])
    assert shift == pytest.approx(1e-12)
    with pytest.raises(BenchError):
        pfd.check_pins("x", [0, 10], np.array([0.0, np.nan]))
    with pytest.raises(BenchError):
        pfd.check_pins("x", [0, 10], np.array([0.0, 10e-12 + 2 * pfd.PIN_TOLERANCE]))


def test_zero_of_line_known_answer_and_sign():
    errors = np.array([0.0, 6.0, -6.0])
    step = 1e-4 * (errors + 2.5)
    assert pfd.zero_of_line(errors, step) == pytest.approx(-2.5)
    assert pfd.zero_of_line(errors, 1e-4 * (errors - 1.0)) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        pfd.zero_of_line(errors, -step)
    with pytest.raises(BenchError):
        pfd.zero_of_line(errors[:1], step[:1])


def test_close_corrections_give_each_sign_its_lag():
    planned = np.array([0.0, 10.0, -10.0, 40.0, -40.0])
    held = np.array([30e-12, 29e-12, 45e-12, 25e-12, 40e-12])
    corrections = pfd.close_corrections(planned, held, 30e-12, 47e-12)
    assert corrections(planned) == pytest.approx([0.0, 1e-12, 2e-12, 5e-12, 7e-12], abs=1e-15)
    # interpolated within each sign, never across zero
    assert corrections([25.0, -25.0, -1.0]) == pytest.approx([3e-12, 4.5e-12, 2e-12], abs=1e-15)
    with pytest.raises(BenchError):
        corrections([60.0])
    with pytest.raises(BenchError):
        pfd.close_corrections(planned, np.append(held[:-1], np.nan), 30e-12, 47e-12)


def test_lag_miss_known_answer_and_missing_edge():
    assert pfd.lag_miss([5.0, -5.0], [31e-12, 44e-12], 30e-12, 47e-12) == pytest.approx(3e-12)
    with pytest.raises(BenchError):
        pfd.lag_miss([5.0], [np.nan], 30e-12, 47e-12)


def test_plan_errors_inverts_the_pin_shift_per_sign():
    planned = np.array([0.0, 10.0, 20.0, -10.0, -20.0])
    pins = np.array([0.5, 12.0, 22.0, -10.5, -21.0])
    assert pfd.plan_errors([17.0, -15.75], planned, pins) == pytest.approx([15.0, -15.0])
    with pytest.raises(BenchError):
        pfd.plan_errors([17.0], planned[:2], pins[:1])
    with pytest.raises(BenchError):
        pfd.plan_errors([-5.0], planned[:3], pins[:3])
