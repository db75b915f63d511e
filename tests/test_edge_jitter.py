"""Known-answer tests for the supply-ripple bench's edge matching."""

import numpy as np
import pytest

import edge_jitter as ej

PS = 1e-12
NS = 1e-9
T_REF = 2 * NS


def ring(ratio=8, cycles=12, start=1 * NS, shift=None):
    """fb edges of an injected ring, N a reference cycle, each moved by shift(time)."""
    period = T_REF / ratio
    edges = np.array([start + k * T_REF + j * period for k in range(cycles) for j in range(ratio)])
    return edges + (shift(edges) if shift else 0.0)


def test_known_shift_gives_its_peak_to_peak():
    clean = ring()
    # a sine of 3 ps amplitude, so 6 ps peak to peak over two of its periods
    rippled = ring(shift=lambda t: 3 * PS * np.sin(2 * np.pi * 100e6 * t + 0.3))
    diff = ej.differences(rippled, clean, 2.1 * NS, 22.1 * NS)
    assert diff.size == 80
    assert ej.peak_to_peak(diff) == pytest.approx(6 * PS, rel=0.02)
    assert np.all(np.sign(diff) == np.sign(rippled - clean)[(clean >= 2.125 * NS) & (clean < 22.125 * NS)])


def test_sign_follows_the_later_edges():
    clean = ring()
    late = clean + 2 * PS
    assert np.allclose(ej.differences(late, clean, 3 * NS, 9 * NS), 2 * PS)
    assert np.allclose(ej.differences(clean, late, 3 * NS, 9 * NS), -2 * PS)


def test_span_ends_move_to_the_middle_of_a_gap():
    clean = ring()
    # an edge 1 ps after the span's start would fall out of one train alone without the move
    start = clean[20] + 0.5 * PS
    late = clean + 1 * PS
    diff = ej.differences(late, clean, start, start + 4 * NS)
    assert diff.size == 16


def test_missing_edge_fails():
    clean = ring()
    rippled = np.delete(ring(shift=lambda t: 1 * PS * np.sin(2 * np.pi * 100e6 * t)), 37)
    with pytest.raises(ValueError, match="edges against"):
        ej.differences(rippled, clean, 2 * NS, 22 * NS)


def test_missing_and_extra_edge_fail():
    # the counts agree, but the trains no longer pair up
    clean = ring()
    rippled = np.sort(np.append(np.delete(clean, 37), clean[40] + 0.5 * (clean[41] - clean[40])))
    with pytest.raises(ValueError, match="missing or extra"):
        ej.differences(rippled, clean, 2 * NS, 22 * NS)


def test_garbled_trains_fail():
    clean = ring()
    with pytest.raises(ValueError):
        ej.differences(clean[::-1], clean, 2 * NS, 22 * NS)
    with pytest.raises(ValueError):
        ej.differences(np.append(clean, np.nan), clean, 2 * NS, 22 * NS)
    with pytest.raises(ValueError, match="does not cover"):
        ej.differences(clean, clean, 2 * NS, 40 * NS)
    with pytest.raises(ValueError):
        ej.peak_to_peak([1 * PS])


def test_periodicity_of_a_repeating_ring():
    clean = ring(ratio=7)
    assert ej.periodicity(clean, 2.1 * NS, T_REF, 3) == pytest.approx(0, abs=1e-18)
    drifting = ring(ratio=7, shift=lambda t: 0.01 * PS * t / NS)
    assert ej.periodicity(drifting, 2.1 * NS, T_REF, 3) == pytest.approx(0.02 * PS, rel=1e-6)


def test_periodicity_fails_on_an_uneven_cycle():
    clean = np.delete(ring(ratio=7), 20)
    with pytest.raises(ValueError, match="cycles hold"):
        ej.periodicity(clean, 1.1 * NS, T_REF, 3)


def test_repeat_rebuilds_the_ring():
    clean = ring(ratio=6)
    shape = ej.cycle(clean, 3 * NS - 10 * PS, T_REF)
    assert shape.size == 6
    assert np.allclose(ej.repeat(shape, 3 * NS - 10 * PS, T_REF, 4), clean[12:36])


def test_worst_ratio_in_both_orders():
    assert ej.worst({6: 12.0, 7: 14.5, 8: 13.0}) == (7, 14.5)
    assert ej.worst({8: 13.0, 7: 14.5, 6: 12.0}) == (7, 14.5)
    assert ej.worst({6: 15.1, 8: 9.0}) == (6, 15.1)
    assert ej.worst({8: 9.0, 6: 15.1}) == (6, 15.1)


def test_worst_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        ej.worst({6: 12.0, 7: float("nan"), 8: 13.0})
    with pytest.raises(ValueError):
        ej.worst({6: 12.0, 7: None})
    with pytest.raises(ValueError):
        ej.worst({})


def test_tone_picks_the_ripple_out_of_the_ring_noise():
    t = np.linspace(0, 40 * NS, 40001)
    v = 0.7 + 2.5e-3 * np.sin(2 * np.pi * 100e6 * (t - 3 * NS)) + 0.4e-3 * np.sin(2 * np.pi * 4e9 * t)
    assert ej.tone_pp(t, v, 10 * NS, 30 * NS, 100e6) == pytest.approx(5e-3, rel=1e-3)
    assert ej.tone_pp(t, v, 10 * NS, 30 * NS, 4e9) == pytest.approx(0.8e-3, rel=1e-2)


def test_tone_refuses_a_broken_span():
    t = np.linspace(0, 40 * NS, 40001)
    v = 0.7 + 2.5e-3 * np.sin(2 * np.pi * 100e6 * t)
    with pytest.raises(ValueError, match="whole number"):
        ej.tone_pp(t, v, 10 * NS, 25 * NS, 100e6)
    with pytest.raises(ValueError, match="cover"):
        ej.tone_pp(t, v, 30 * NS, 50 * NS, 100e6)
