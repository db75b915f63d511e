"""Known-answer tests for the mux bench's fall skew and sel-rise level."""

import numpy as np
import pytest

import select_windows as sw

PS = 1e-12
NS = 1e-9


def edges(ref_delay, fb_delay, cycles=3, ratio=8, period=250 * PS):
    """Out falls after each injected reference edge and after each ring fb edge."""
    ref = np.arange(1, cycles + 1) * 2 * NS
    fb, out, injected = [], [], []
    for r in ref:
        out.append(r + ref_delay)
        injected.append(True)
        for k in range(1, ratio):
            fb.append(r + k * period)
            out.append(r + k * period + fb_delay)
            injected.append(False)
    return out, injected, ref, fb


def test_fall_skew_known_answer_in_both_orders():
    skew, n_ref, n_fb = sw.fall_skew(*edges(24 * PS, 30 * PS))
    assert skew == pytest.approx(-6 * PS, abs=0.01 * PS)
    assert (n_ref, n_fb) == (3, 21)
    skew, _, _ = sw.fall_skew(*edges(30 * PS, 24 * PS))
    assert skew == pytest.approx(6 * PS, abs=0.01 * PS)


def test_fall_skew_takes_the_selected_input():
    out, injected, ref, fb = edges(24 * PS, 30 * PS)
    swapped = [not x for x in injected]
    with pytest.raises(ValueError):
        sw.fall_skew(out, swapped, ref, fb)


def test_fall_skew_fails_without_injected_edges_or_on_garbled_input():
    out, injected, ref, fb = edges(24 * PS, 30 * PS)
    with pytest.raises(ValueError):
        sw.fall_skew(out, injected, [0.1 * NS], fb)
    with pytest.raises(ValueError):
        sw.fall_skew(out, injected[:-1], ref, fb)
    with pytest.raises(ValueError):
        sw.fall_skew(out[::-1], injected, ref, fb)


def test_least_level_finds_the_dip_inside_the_window_only():
    t = np.arange(0, 5 * NS, 1 * PS)
    out = np.full_like(t, 0.7)
    out[(t > 1.95 * NS) & (t < 1.96 * NS)] = 0.62    # inside the first window
    out[(t > 3.95 * NS) & (t < 3.96 * NS)] = 0.66    # inside the second window
    out[(t > 2.5 * NS) & (t < 2.6 * NS)] = 0.0       # outside any window
    level, count = sw.least_level(t, out, [1.9 * NS, 3.9 * NS], [2.0 * NS, 4.0 * NS])
    assert level == pytest.approx(0.62)
    assert count == 2
    level, _ = sw.least_level(t, out, [1.9 * NS, 3.9 * NS], [2.0 * NS, 4.0 * NS], after=3 * NS)
    assert level == pytest.approx(0.66)


def test_least_level_fails_without_a_window():
    t = np.arange(0, 5 * NS, 1 * PS)
    with pytest.raises(ValueError):
        sw.least_level(t, np.full_like(t, 0.7), [4.5 * NS], [2.0 * NS])
    with pytest.raises(ValueError):
        sw.least_level(t, np.full(10, 0.7), [1.0 * NS], [2.0 * NS])


def test_least_level_of_a_rising_window_is_its_top_or_its_dip():
    t = np.arange(0, 3 * NS, 1 * PS)
    out = np.clip((t - 1.9 * NS) / (40 * PS), 0, 1) * 0.7      # rising through the window start
    level, _ = sw.least_level(t, out, [1.9 * NS], [2.0 * NS])
    assert level == pytest.approx(0.0)
    level, _ = sw.least_level(t, out, [1.9 * NS], [2.0 * NS], rising=True)
    assert level == pytest.approx(0.7)
    dipped = out.copy()
    dipped[(t > 1.97 * NS) & (t < 1.98 * NS)] = 0.55           # a dip after out has risen
    level, _ = sw.least_level(t, dipped, [1.9 * NS], [2.0 * NS], rising=True)
    assert level == pytest.approx(0.55)
    early = out.copy()
    early[(t > 1.915 * NS) & (t < 1.925 * NS)] = 0.1           # a dip while still rising
    level, _ = sw.least_level(t, early, [1.9 * NS], [2.0 * NS], rising=True)
    assert level == pytest.approx(0.7 - (0.7 * 15 / 40 - 0.1), abs=0.02)
    slow = np.clip((t - 1.9 * NS) / (400 * PS), 0, 1) * 0.7     # never rises fully
    level, _ = sw.least_level(t, slow, [1.9 * NS], [2.0 * NS], rising=True)
    assert level == pytest.approx(0.175, abs=0.01)
