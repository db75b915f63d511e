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

def test_injected_points_span_every_lock_point_in_either_order():
    assert bench.injected_points([0.36, 0.355]) == pytest.approx([0.345, 0.37])
    assert bench.injected_points([0.355, 0.36]) == pytest.approx([0.345, 0.37])
    assert bench.injected_points([0.34, 0.362, 0.35]) == pytest.approx([0.33, 0.372])
    with pytest.raises(ValueError):
        bench.injected_points([])


WEIGHTS = [1 * PS, 2 * PS, 4 * PS, 8 * PS, 16 * PS, 32 * PS]


def free_ring(code, v):
    """A ring whose bands add more period at low vctrl."""
    return (200 * PS - 0.3 * PS / MV * (v - 0.35)) + (1.0 - 2.0 * (v - 0.35)) * \
        model.band_offset(type("P", (), {"band_weight": WEIGHTS})(), code)


def test_injected_table_keeps_the_lock_period_and_takes_the_injected_slope():
    voltages_free = [0.21, 0.28, 0.35, 0.42, 0.49]
    bands = {6: 30, 8: 12}
    points = {(b, v): free_ring(b, v) for b in (0, 12, 30, 63) for v in voltages_free}
    locks = {6: 0.35, 8: 0.36}
    injected = [0.34, 0.37]
    # the injected ring answers 1.2 times as strongly as the free-running one
    errors = {N: [N * 1.2 * (free_ring(b, v) - free_ring(b, locks[N])) + 3 * PS for v in injected]
              for N, b in bands.items()}
    periods = {N: free_ring(b, locks[N]) for N, b in bands.items()}
    v, base, scale = bench.injected_table(points, WEIGHTS, bands, locks, injected, errors, periods)
    assert 0.35 not in v and 0.34 in v and 0.37 in v and 0.28 in v
    p = model.Params(corner="tt", vdd=0.7, t_ref=2 * NS, compliance=[0.21, 0.49], ring_vctrl=v,
                     ring_base=base, ring_scale=scale, band_weight=WEIGHTS, pump_vctrl=[0.2, 0.5],
                     pump_late=[-1e8, -1e8], pump_early=[-1e8, -1e8], e_off=[0, 0],
                     droop_off=[0, 0], droop_idle=[0, 0], v_floor=0.1, v_ceiling=0.6,
                     v_preset=0.35, preset_tau=1 * NS, window_late=20 * PS, window_early=20 * PS,
                     one_sided_step=0.01, fallback=1.5 * NS, cf=100e-15, icp=10e-6)
    for N, b in bands.items():
        assert model.ring_period(p, b, locks[N]) == pytest.approx(periods[N], rel=1e-4)
        free_slope = (free_ring(b, 0.37) - free_ring(b, 0.34)) / 0.03
        assert model.ring_slope(p, b, locks[N]) == pytest.approx(1.2 * free_slope, rel=0.06)


def test_lock_guess_meets_the_target_error():
    injected = {"voltages": [0.34, 0.37], "bands": {8: 12},
                "errors": {8: [10 * PS, -14 * PS]}}
    v, per_volt = bench.lock_guess(injected, 8, -4 * PS)
    assert per_volt == pytest.approx(-24 * PS / 0.03)
    assert v == pytest.approx(0.34 + 0.03 * 14 / 24)
    with pytest.raises(bench.BenchError):
        bench.lock_guess(injected, 7, -4 * PS)
    flat = dict(injected, errors={8: [1 * PS, 1 * PS]})
    with pytest.raises(bench.BenchError):
        bench.lock_guess(flat, 8, 0.0)


def test_bands_left_out_keep_their_free_running_periods():
    voltages_free = [0.21, 0.28, 0.35, 0.42, 0.49]
    points = {(b, v): free_ring(b, v) for b in (0, 12, 30, 63) for v in voltages_free}
    injected = [0.34, 0.37]
    kept = {(30, v): free_ring(30, v) for v in injected}
    errors = {8: [8 * 2.0 * (free_ring(12, v) - free_ring(12, 0.355)) for v in injected]}
    v, base, scale = bench.injected_table(points, WEIGHTS, {8: 12}, {8: 0.355}, injected, errors,
                                          {8: free_ring(12, 0.355)}, kept)
    at = v.index(0.37)
    x12 = sum(WEIGHTS[i] for i in range(6) if 12 >> i & 1)
    x30 = sum(WEIGHTS[i] for i in range(6) if 30 >> i & 1)
    assert base[at] + scale[at] * x30 == pytest.approx(free_ring(30, 0.37), rel=1e-6)
    doubled = free_ring(12, 0.355) + 2.0 * (free_ring(12, 0.37) - free_ring(12, 0.355))
    assert base[at] + scale[at] * x12 == pytest.approx(doubled, rel=1e-6)
