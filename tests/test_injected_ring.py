"""Bank switch-node levels, the injected ring's points and its ring table."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

import loop

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PS, NS, MV = 1e-12, 1e-9, 1e-3


# switch nodes

def square_ring(drift, low=-0.05, swing=0.4, period=250 * PS, stop=8 * NS):
    t = np.arange(0, stop, 1 * PS)
    node = np.where((t % period) < period / 2, 0.0, 0.7)
    x = low + drift * t + swing * node / 0.7
    return t, node, x


@pytest.mark.parametrize("drift", [-0.3 * MV / NS, 0.5 * MV / NS])
def test_switch_node_drift_is_read_at_the_ring_node_low(drift):
    t, node, x = square_ring(drift)
    assert loop.floating_drift(t, node, x) == pytest.approx(drift, rel=0.02)


def test_switch_node_drift_needs_cycles_and_equal_series():
    t, node, x = square_ring(0.0, stop=2 * NS)
    with pytest.raises(ValueError):
        loop.floating_drift(t, node, x)
    t, node, x = square_ring(0.0)
    with pytest.raises(ValueError):
        loop.floating_drift(t, node, x[:-5])


def test_only_off_bits_of_all_six_banks_start_at_their_level():
    levels = {bit: -0.01 * (bit + 1) for bit in range(6)}
    line = loop.floating_ic(0b001100, levels)
    assert line.startswith(".ic ")
    assert line.count("=") == 6 * 4
    assert "xcore.xrefline.xbank2.x5)=-0.06000" in line
    assert "xcore.xline.xbank1.x2)" not in line and ".x3)" not in line
    assert loop.floating_ic(63, levels) == ""


# injected points and table

def test_injected_points_lie_either_side_of_the_lock_point():
    assert bench.injected_points(0.36) == pytest.approx([0.35, 0.37])
    assert bench.injected_points(0.36, span=0.02) == pytest.approx([0.34, 0.38])


WEIGHTS = [1 * PS, 2 * PS, 4 * PS, 8 * PS, 16 * PS, 32 * PS]


def free_ring(code, v):
    """A ring whose bands add more period at low vctrl."""
    return (200 * PS - 0.3 * PS / MV * (v - 0.35)) + (1.0 - 2.0 * (v - 0.35)) * \
        model.band_offset(type("P", (), {"band_weight": WEIGHTS})(), code)


def params_from(table):
    v, base, scale = table
    return model.Params(corner="tt", vdd=0.7, t_ref=2 * NS, compliance=[0.21, 0.49], ring_vctrl=v,
                        ring_base=base, ring_scale=scale, band_weight=WEIGHTS, pump_vctrl=[0.2, 0.5],
                        pump_late=[-1e8, -1e8], pump_early=[-1e8, -1e8], e_off=[0, 0],
                        droop_off=[0, 0], droop_idle=[0, 0], v_floor=0.1, v_ceiling=0.6,
                        v_preset=0.35, preset_tau=1 * NS, window_late=20 * PS, window_early=20 * PS,
                        one_sided_step=0.01, fallback=1.5 * NS, cf=100e-15, icp=10e-6,
                            capture_late=60 * PS)


def free_slope(band, v):
    return (free_ring(band, v + 1e-4) - free_ring(band, v - 1e-4)) / 2e-4


@pytest.mark.parametrize("locks", [{6: 0.35, 7: 0.34, 8: 0.362}, {6: 0.362, 7: 0.35, 8: 0.34}])
def test_injected_table_takes_each_band_slope_and_stretches_the_rest(locks):
    points = {(b, v): free_ring(b, v) for b in (0, 12, 20, 30, 63) for v in (0.21, 0.28, 0.35, 0.42, 0.49)}
    points[(0, 0.0)], points[(12, 0.0)] = 900 * PS, 918 * PS
    bands = {6: 30, 7: 20, 8: 12}
    factors = {6: 1.12, 7: 1.10, 8: 1.08}
    slopes = {N: factors[N] * free_slope(b, locks[N]) for N, b in bands.items()}
    table, ratio = bench.injected_table(points, WEIGHTS, bands, locks, slopes, [6, 7, 8])
    assert ratio == pytest.approx(1.10, abs=0.01)
    p = params_from(table)
    assert 0.28 in p.ring_vctrl and 0.42 in p.ring_vctrl and 0.0 in p.ring_vctrl
    assert model.ring_period(p, 12, 0.0) == pytest.approx(918 * PS, rel=1e-6)
    for N, b in bands.items():
        assert model.ring_slope(p, b, locks[N]) == pytest.approx(slopes[N], rel=0.02)
        assert model.ring_slope(p, b, 0.46) == pytest.approx(ratio * free_slope(b, 0.46), rel=0.05)


def test_bands_left_out_take_the_mean_stretch():
    points = {(b, v): free_ring(b, v) for b in (0, 12, 20, 30, 63) for v in (0.21, 0.28, 0.35, 0.42, 0.49)}
    bands, locks = {6: 30, 8: 12}, {6: 0.35, 8: 0.36}
    slopes = {6: free_slope(30, 0.35), 8: 1.2 * free_slope(12, 0.36)}
    table, ratio = bench.injected_table(points, WEIGHTS, bands, locks, slopes, [8])
    assert ratio == pytest.approx(1.2, rel=0.01)
    p = params_from(table)
    assert model.ring_slope(p, 30, 0.35) == pytest.approx(1.2 * free_slope(30, 0.35), rel=0.02)


def test_lock_guess_meets_the_target_error():
    injected = {"voltages": {8: [0.34, 0.37]}, "bands": {8: 12},
                "errors": {8: [10 * PS, -14 * PS]}}
    v, per_volt = bench.lock_guess(injected, 8, -4 * PS)
    assert per_volt == pytest.approx(-24 * PS / 0.03)
    assert v == pytest.approx(0.34 + 0.03 * 14 / 24)
    with pytest.raises(bench.BenchError):
        bench.lock_guess(injected, 7, -4 * PS)
    flat = dict(injected, errors={8: [1 * PS, 1 * PS]})
    with pytest.raises(bench.BenchError):
        bench.lock_guess(flat, 8, 0.0)
