"""The detector bench's reference stages: their delay, errors at the pins and the static offset."""

import numpy as np
import pytest

import pfd
from spicekit import BenchError

T = np.arange(0, 10e-9, 0.5e-12)


def clock(rises, width=1e-9):
    return np.where(np.any([(T >= r) & (T < r + width) for r in rises], axis=0), 0.7, 0.0)


def test_stage_delay_known_answer():
    raw = clock([1e-9, 3e-9, 5e-9, 7e-9])
    shaped = clock([1.06e-9, 3.06e-9, 5.06e-9, 7.06e-9])
    assert pfd.stage_delay(T, raw, shaped, 0.35, 2.5e-9) == pytest.approx(60e-12, abs=1e-12)


def test_stage_delay_too_few_or_spread_edges_fail():
    raw = clock([1e-9, 3e-9, 5e-9, 7e-9])
    with pytest.raises(BenchError):
        pfd.stage_delay(T, raw, clock([1.06e-9, 3.06e-9]), 0.35, 2.5e-9)
    with pytest.raises(BenchError):
        pfd.stage_delay(T, raw, clock([1.06e-9, 3.06e-9, 5.06e-9, 7.07e-9]), 0.35, 2.5e-9)


def test_pin_errors_sign_and_missing_edge():
    ref = clock([1e-9, 3e-9, 5e-9])
    fb = clock([1.01e-9, 2.98e-9], width=0.2e-9)
    errors = pfd.pin_errors(T, ref, fb, 0.35, [0.9e-9, 2.9e-9, 4.9e-9], [1.2e-9, 3.2e-9, 5.2e-9])
    assert errors[:2] == pytest.approx([10e-12, -20e-12], abs=1e-12)
    assert np.isnan(errors[2])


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
