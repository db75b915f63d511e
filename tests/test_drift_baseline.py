import numpy as np
import pytest

from measure import drift_baseline, settling_baseline

BEFORE = np.arange(-11, 0)
AFTER = np.arange(38)
PEAK = -8e-3


def _decay(g=0.3):
    return PEAK * (1 - g) ** AFTER


@pytest.mark.parametrize("rate", [-8e-6, 8e-6])
def test_drift_under_a_decay_is_followed(rate):
    level = 0.353 + rate * BEFORE
    line = 0.353 + rate * AFTER
    baseline = drift_baseline(level, line + _decay(), 5, floor=2e-5, tolerance=1.6e-4)
    assert baseline == pytest.approx(line, abs=1e-7)
    assert (line + _decay() - baseline).sum() == pytest.approx(_decay().sum(), rel=1e-3)


def test_a_flat_level_stays_flat():
    baseline = drift_baseline(np.full(11, 0.352), 0.352 + _decay(), 5, floor=2e-5, tolerance=1.6e-4)
    assert baseline == pytest.approx(np.full(AFTER.size, 0.352), abs=1e-9)


@pytest.mark.parametrize("shift", [-3e-4, 3e-4])
def test_a_level_step_without_drift_is_kept(shift):
    after = 0.352 + _decay() + shift * (1 - 0.7 ** AFTER)
    baseline = drift_baseline(np.full(11, 0.352), after, 5, floor=2e-5, tolerance=1.6e-4)
    assert baseline == pytest.approx(np.full(AFTER.size, 0.352), abs=1e-9)
    assert (after - baseline)[-1] == pytest.approx(shift, rel=1e-3)


def test_a_level_against_the_drift_is_refused():
    before = 0.353 + 8e-6 * BEFORE
    after = 0.353 - 3e-4 + _decay()
    with pytest.raises(ValueError, match="no continued drift"):
        drift_baseline(before, after, 5, floor=2e-5, tolerance=1.6e-4)


def test_a_drift_far_faster_after_is_refused():
    before = 0.353 + 2e-6 * BEFORE
    after = 0.353 + 2e-5 * AFTER + _decay()
    with pytest.raises(ValueError, match="no continued drift"):
        drift_baseline(before, after, 5, floor=2e-5, tolerance=1.6e-4)


def test_a_settling_that_meets_the_tail_is_kept():
    k = np.arange(49)
    settling = 0.3238 - 0.002 * 0.87 ** k
    after = settling[11:] + _decay(0.5)
    baseline = drift_baseline(settling[:11], after, 5, floor=1e-5, tolerance=8e-5)
    assert baseline == pytest.approx(settling_baseline(settling[:11], AFTER.size, floor=1e-5))
    assert baseline == pytest.approx(settling[11:], abs=1e-7)


@pytest.mark.parametrize("before, after", [
    (np.full(11, 0.352), np.r_[0.352 + _decay()[:-1], np.nan]),
    (np.r_[np.inf, np.full(10, 0.352)], 0.352 + _decay()),
    (np.full((11, 2), 0.352), 0.352 + _decay()),
    (["a"] * 11, 0.352 + _decay()),
])
def test_garbled_samples_are_refused(before, after):
    with pytest.raises(ValueError):
        drift_baseline(before, after, 5)


def test_too_few_samples_are_refused():
    with pytest.raises(ValueError):
        drift_baseline(np.full(3, 0.352), 0.352 + _decay(), 5)
    with pytest.raises(ValueError):
        drift_baseline(np.full(11, 0.352), 0.352 + _decay()[:5], 5)
    with pytest.raises(ValueError):
        drift_baseline(np.full(11, 0.352), 0.352 + _decay(), 1)


@pytest.mark.parametrize("option", [{"floor": -1e-5}, {"tolerance": -1e-5}, {"ratio": 0.5},
                                    {"last": 1}, {"floor": float("nan")}])
def test_bad_options_are_refused(option):
    with pytest.raises(ValueError):
        drift_baseline(np.full(11, 0.352), 0.352 + _decay(), 5, **option)


def test_a_drift_above_the_floor_is_followed():
    level = 0.353 + 8e-6 * BEFORE
    line = 0.353 + 8e-6 * AFTER
    baseline = drift_baseline(level, line + _decay(), 5, floor=0.0, tolerance=1.6e-4)
    assert baseline == pytest.approx(line, abs=1e-7)


def test_a_shifted_reference_keeps_its_shift_past_100_ns():
    from loop import REF_START, T_REF, reference
    shift = 10 / 360 * T_REF
    tokens = reference(110e-9, shift_from=29e-9, shift=shift).split("pwl(")[1].rstrip(")").split()
    times = np.array([float(t) for t in tokens[0::2]])
    rises = times[1::4]
    ideal = REF_START + np.arange(rises.size) * T_REF
    late = rises - ideal
    assert rises.size == 55
    assert late[ideal < 29e-9] == pytest.approx(0.0, abs=1e-18)
    assert late[ideal >= 29e-9] == pytest.approx(np.full((ideal >= 29e-9).sum(), shift), abs=1e-17)


def _settling_then_turn(turn):
    k = np.arange(49)
    settling = 0.353 + 0.4e-3 * (1 - 0.8 ** k)
    return settling, settling[11:] + turn * np.arange(1, AFTER.size + 1)


def test_a_settling_that_turns_over_is_followed():
    settling, own = _settling_then_turn(-8e-6)
    baseline = drift_baseline(settling[:11], own + _decay(), 5, floor=2e-5, tolerance=1.6e-4)
    assert baseline == pytest.approx(own, abs=2e-6)
    assert (own + _decay() - baseline).sum() == pytest.approx(_decay().sum(), rel=0.01)


def test_a_turn_far_steeper_than_the_settling_is_refused():
    settling, own = _settling_then_turn(-1e-4)
    with pytest.raises(ValueError, match="no continued drift"):
        drift_baseline(settling[:11], own + _decay(), 5, floor=2e-5, tolerance=1.6e-4)
