"""Control moves at the core's inputs against their retimed copies (loop bench)."""

import numpy as np
import pytest

from measure import control_delays, control_moves, control_skew, hold_margin

PS = 1e-12
NS = 1e-9
VDD = 0.7
T = np.arange(0, 16 * NS, 1 * PS)


def level(edges, start=0.0, ramp=10 * PS):
    """A net from its start level and (time, new level) moves at mid-swing."""
    xs, ys = [T[0]], [start * VDD]
    for at, to in edges:
        xs += [at - ramp / 2, at + ramp / 2]
        ys += [ys[-1], to * VDD]
    xs.append(T[-1])
    ys.append(ys[-1])
    return np.interp(T, xs, ys)


def clock(rises, high):
    return level([edge for rise in rises for edge in ((rise, 1), (rise + high, 0))])


CLK = clock([1.05 * NS, 5.05 * NS, 9.05 * NS, 13.05 * NS], 2 * NS)
REF_FALLS = np.arange(2, 16, 2) * NS
CLOSES = np.arange(1.02, 16, 2) * NS


def controls(band_copy=6.07, cp_en_copy=10.09):
    """park and b2 launched at 5.05 ns, park, inject and cp_en at 9.05 ns, a watchdog clear of
    cp_en at 12 ns and r1 from power-up; times in ns."""
    inputs = {"park": level([(5.1 * NS, 1), (9.1 * NS, 0)]),
              "inject": level([(9.1 * NS, 1)]),
              "cp_en": level([(9.12 * NS, 1), (12 * NS, 0)]),
              "b2": level([(5.11 * NS, 1)]),
              "r1": level([(0.3 * NS, 1)])}
    outputs = {"park": level([(6.04 * NS, 1), (10.03 * NS, 0)]),
               "inject": level([(10.05 * NS, 1)]),
               "cp_en": level([(cp_en_copy * NS, 1), (12.02 * NS, 0)]),
               "b2": level([(band_copy * NS, 1)]),
               "r1": level([(0.32 * NS, 1)])}
    return inputs, outputs


def moves(**copies):
    inputs, outputs = controls(**copies)
    return control_moves(T, CLK, inputs, outputs, VDD / 2, 0.5 * NS)


def test_moves_known_answer():
    found, unlaunched = moves()
    assert unlaunched == 1
    got = {(name, round(launch / PS), round(t_in / PS), round(t_out / PS))
           for name, launch, t_in, t_out in found}
    assert got == {("park", 5050, 5100, 6040), ("b2", 5050, 5110, 6070),
                   ("park", 9050, 9100, 10030), ("inject", 9050, 9100, 10050),
                   ("cp_en", 9050, 9120, 10090)}


def test_skew_known_answer():
    assert control_skew(moves()[0]) == pytest.approx(60 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("band_copy, cp_en_copy, skew", [(6.07, 10.09, 60), (6.12, 10.06, 80)])
def test_skew_takes_the_wider_edge_either_way(band_copy, cp_en_copy, skew):
    found, _ = moves(band_copy=band_copy, cp_en_copy=cp_en_copy)
    assert control_skew(found) == pytest.approx(skew * PS, abs=0.5 * PS)


def test_delays_from_the_falling_edge_after_the_launch():
    found, _ = moves()
    delays = sorted(control_delays(found, REF_FALLS) / PS)
    np.testing.assert_allclose(delays, [30, 40, 50, 70, 90], atol=0.5)


def test_a_copy_on_the_rising_edge_reads_negative():
    found, _ = moves(band_copy=5.15)
    assert min(control_delays(found, REF_FALLS)) == pytest.approx(-850 * PS, abs=0.5 * PS)


def test_hold_known_answer():
    found, _ = moves()
    latched = [m for m in found if m[0] not in ("park", "inject")]
    assert hold_margin(latched, CLOSES) == pytest.approx(90 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("first, second", [(5.11, 9.16), (5.2, 9.12)])
def test_hold_takes_the_least_either_way(first, second):
    picked = [("b2", 5.05 * NS, first * NS, 6.1 * NS), ("cp_en", 9.05 * NS, second * NS, 10.1 * NS)]
    assert hold_margin(picked, CLOSES) == pytest.approx(min(first - 5.02, second - 9.02) * NS, abs=0.01 * PS)


def test_clk_edges_before_the_reference_are_the_power_up():
    glitch = np.maximum(CLK, level([(0.2 * NS, 1), (0.25 * NS, 0)]))
    inputs, outputs = controls()
    counted, _ = control_moves(T, glitch, inputs, outputs, VDD / 2, 0.5 * NS)
    assert ("r1", 200, 300, 320) in {(n, round(a / PS), round(b / PS), round(c / PS)) for n, a, b, c in counted}
    found, unlaunched = control_moves(T, glitch, inputs, outputs, VDD / 2, 0.5 * NS, start=0.5 * NS)
    assert {name for name, *_ in found} == {"park", "b2", "inject", "cp_en"}
    assert unlaunched == 1
    with pytest.raises(ValueError):
        control_moves(T, CLK, inputs, outputs, VDD / 2, 0.5 * NS, start=20 * NS)


def test_a_copy_that_never_follows_fails():
    inputs, outputs = controls()
    outputs["inject"] = level([])
    with pytest.raises(ValueError, match="inject"):
        control_moves(T, CLK, inputs, outputs, VDD / 2, 0.5 * NS)


def test_garbled_inputs_fail():
    inputs, outputs = controls()
    with pytest.raises(ValueError):
        control_moves(T, CLK, inputs, {k: v for k, v in outputs.items() if k != "b2"}, VDD / 2, 0.5 * NS)
    with pytest.raises(ValueError):
        control_moves(T, CLK, {}, {}, VDD / 2, 0.5 * NS)
    with pytest.raises(ValueError, match="clk"):
        control_moves(T, np.zeros_like(T), inputs, outputs, VDD / 2, 0.5 * NS)
    broken = CLK.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        control_moves(T, broken, inputs, outputs, VDD / 2, 0.5 * NS)
    with pytest.raises(ValueError):
        control_moves(T, CLK, inputs, outputs, VDD / 2, 0.0)


def test_figures_without_moves_fail():
    with pytest.raises(ValueError, match="two controls"):
        control_skew([("b2", 5.05 * NS, 5.11 * NS, 6.07 * NS)])
    with pytest.raises(ValueError):
        control_delays([], REF_FALLS)
    with pytest.raises(ValueError):
        hold_margin([], CLOSES)
    with pytest.raises(ValueError, match="falling edge"):
        control_delays([("b2", 15.05 * NS, 15.1 * NS, 15.2 * NS)], REF_FALLS)
    with pytest.raises(ValueError, match="closing edge"):
        hold_margin([("b2", 0.5 * NS, 0.6 * NS, 2.1 * NS)], CLOSES)
