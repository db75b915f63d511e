import math
import sys
from pathlib import Path

import numpy as np
import pytest

# bench/ is on the path for the bench tests and holds bench/model.py, so the package goes first
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402

PS = 1e-12
T_REF = 2e-9


def linear_ring(G=0.5, **changes):
    """A ring of 250 ps at 0.35 V in band 0, -100 ps/V, so N = 8 locks at mid-rail with gain G."""
    slope = -100 * PS
    pump = G / (8 * slope)
    figures = dict(
        corner="tt", vdd=0.7, t_ref=T_REF, compliance=[0.21, 0.49],
        ring_vctrl=[0.0, 0.7], ring_base=[285 * PS, 215 * PS], ring_scale=[1.0, 1.0],
        band_weight=[1 * PS, 2 * PS, 4 * PS, 8 * PS, 16 * PS, 32 * PS],
        pump_vctrl=[0.35], pump_late=[pump], pump_early=[pump], e_off=[0.0],
        droop_off=[-1e3], droop_idle=[0.0], v_floor=0.05, v_ceiling=0.65,
        v_preset=0.35, preset_tau=2.5e-9, window_late=25 * PS, window_early=20 * PS,
        one_sided_step=-0.02, fallback=1.5e-9, capture_late=100 * PS, cf=100e-15, icp=25e-6)
    figures.update(changes)
    return model.Params(**figures)


def tilted_ring(**changes):
    """A ring whose band scale falls with vctrl, with a static offset and unequal pump sides.

    scale(v) = 1.35 - v, so band 16 runs at T = 306.6 ps - 116 ps/V v: 266 ps at 0.35 V and
    -116 ps/V where band 0 has -100 ps/V. The pump moves vctrl 0.6 mV for a ps late and
    0.4 mV for a ps early, and nets no charge at -4 ps.
    """
    figures = dict(ring_scale=[1.35, 0.65], pump_late=[-6e8], pump_early=[-4e8], e_off=[4 * PS])
    figures.update(changes)
    return linear_ring(**figures)


def decay(G, peak=-5e-3, cycles=30):
    return peak * (1 - G) ** np.arange(cycles)


# Ring and gain

def test_ring_period_adds_the_set_bits():
    p = linear_ring()
    assert model.ring_period(p, 0, 0.35) == pytest.approx(250 * PS, rel=1e-12, abs=0)
    assert model.ring_period(p, 0b101001, 0.35) == pytest.approx((250 + 1 + 8 + 32) * PS, rel=1e-12, abs=0)
    assert model.ring_period(p, 0, 0.45) == pytest.approx(240 * PS, rel=1e-12, abs=0)
    assert model.ring_slope(p, 5, 0.3) == pytest.approx(-100 * PS / 1.0, rel=1e-9, abs=0)


def test_ring_period_continues_straight_past_the_fitted_voltages():
    p = linear_ring(ring_vctrl=[0.2, 0.35, 0.5], ring_base=[265 * PS, 250 * PS, 235 * PS],
                    ring_scale=[1.0, 1.0, 1.0])
    assert model.ring_period(p, 0, 0.6) == pytest.approx(225 * PS, rel=1e-9, abs=0)
    assert model.ring_period(p, 0, 0.0) == pytest.approx(285 * PS, rel=1e-9, abs=0)


def test_band_scale_moves_the_slope_with_the_band():
    p = tilted_ring()
    assert model.ring_period(p, 16, 0.35) == pytest.approx(266 * PS, rel=1e-12, abs=0)
    assert model.ring_period(p, 16, 0.5) == pytest.approx(248.6 * PS, rel=1e-12, abs=0)
    assert model.ring_slope(p, 16, 0.5) == pytest.approx(-116 * PS, rel=1e-9, abs=0)
    assert model.ring_slope(p, 48, 0.2) == pytest.approx(-148 * PS, rel=1e-9, abs=0)
    assert model.ring_slope(p, 0, 0.2) == pytest.approx(-100 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("band", [-1, 64, 2.5, True])
def test_ring_period_refuses_a_code_that_is_not_one(band):
    with pytest.raises(ValueError):
        model.ring_period(linear_ring(), band, 0.35)


def test_loop_gain_follows_the_pump_side():
    p = linear_ring(pump_late=[-6.25e8], pump_early=[-3.125e8])
    assert model.loop_gain(p, 8, 0, 0.35, "late") == pytest.approx(0.5)
    assert model.loop_gain(p, 8, 0, 0.35, "early") == pytest.approx(0.25)
    assert model.loop_gain(p, 8, 0, 0.35) == pytest.approx(0.375)
    assert model.loop_gain(p, 6, 0, 0.35, "late") == pytest.approx(0.375)


def test_loop_gain_of_a_tilted_band_and_unequal_sides():
    p = tilted_ring()
    # 8 x 116 ps/V x 0.6 mV/ps and x 0.4 mV/ps
    assert model.loop_gain(p, 8, 16, 0.5, "late") == pytest.approx(0.5568, rel=1e-9)
    assert model.loop_gain(p, 8, 16, 0.5, "early") == pytest.approx(0.3712, rel=1e-9)
    assert model.loop_gain(p, 8, 16, 0.5) == pytest.approx(0.464, rel=1e-9)
    assert model.loop_gain(p, 6, 16, 0.5, "late") == pytest.approx(0.4176, rel=1e-9)
    assert model.pump_gain(p, 0.5, 1 * PS) == -6e8
    assert model.pump_gain(p, 0.5, -1 * PS) == -4e8


def test_lock_vctrl_of_a_tilted_band_with_an_offset():
    # 8 T - T_ref = -4 ps, so T = 249.5 ps, at (306.6 - 249.5) / 116 V
    assert model.lock_vctrl(tilted_ring(), 8, 16) == pytest.approx(57.1 / 116, abs=1e-6)
    assert model.lock_vctrl(tilted_ring(e_off=[-4 * PS]), 8, 16) == pytest.approx(56.1 / 116, abs=1e-6)


def test_lock_vctrl_includes_the_offset():
    p = linear_ring(e_off=[10 * PS])
    # 8 T - T_ref = -10 ps, so T = 248.75 ps, 12.5 mV above mid-rail
    assert model.lock_vctrl(p, 8, 0) == pytest.approx(0.3625, abs=1e-6)


def test_lock_vctrl_refuses_a_band_the_pump_cannot_reach():
    with pytest.raises(ValueError):
        model.lock_vctrl(linear_ring(), 8, 63)


# One reference slot

def test_injected_slot_errors_halve_at_g_one_half():
    loop = model.Mdll(linear_ring(), 8)
    loop.vctrl = 0.25          # 260 ps, so the first error is +80 ps
    errors = [loop.step(0).error for _ in range(4)]
    np.testing.assert_allclose(errors, [80 * PS, 40 * PS, 20 * PS, 10 * PS], rtol=1e-9)


@pytest.mark.parametrize("vctrl, phase, error, step", [
    # T = 248.6 ps: e = 1988.8 - 2000 + 4 = -7.2 ps, early side
    (0.5, 0.0, -11.2 * PS, -0.4e-3 * 7.2),
    # a reference 10 ps late makes e = +2.8 ps, late side
    (0.5, 10 * PS, -1.2 * PS, 0.6e-3 * 2.8),
    # T = 249.76 ps: the detector sees -1.92 ps, but the pump nets e = +2.08 ps on its late side
    (0.49, 0.0, -1.92 * PS, 0.6e-3 * 2.08),
])
def test_a_slot_with_an_offset_worked_by_hand(vctrl, phase, error, step):
    loop = model.Mdll(tilted_ring(), 8)
    loop.vctrl = vctrl
    cycle = loop.step(16, reference_phase=phase)
    assert cycle.error == pytest.approx(error, abs=1e-18)
    assert loop.vctrl - vctrl == pytest.approx(step, rel=1e-9)
    assert not cycle.far


def test_far_reads_the_error_without_the_offset():
    # at 0.5 V the error is phase - 11.2 ps and e = phase - 7.2 ps
    loop = model.Mdll(tilted_ring(), 8)
    loop.vctrl = 0.5
    assert not loop.step(16, reference_phase=34.2 * PS).far      # error +23 ps, window 25 ps
    loop.vctrl = 0.5
    assert loop.step(16, reference_phase=-9.8 * PS).far          # error -21 ps, window 20 ps


def test_an_offset_loop_settles_at_minus_the_offset():
    p = tilted_ring()
    loop = model.Mdll(p, 8)
    loop.vctrl = 0.45
    errors = [loop.step(16).error for _ in range(60)]
    assert errors[-1] == pytest.approx(-4 * PS, abs=1e-18)
    assert loop.vctrl == pytest.approx(57.1 / 116, abs=1e-9)


def test_far_uses_the_window_of_each_side():
    loop = model.Mdll(linear_ring(), 8)
    loop.vctrl = 0.3225        # +22 ps, inside the 25 ps late window
    assert not loop.step(0).far
    loop.vctrl = 0.3775        # -22 ps, outside the 20 ps early window
    assert loop.step(0).far


def test_a_start_past_the_capture_limit_is_lost_and_never_locks():
    loop = model.Mdll(linear_ring(capture_late=60 * PS), 8)
    loop.vctrl = 0.28          # 257 ps, so the start is +56 ps
    cycle = loop.step(0)
    assert cycle.error == pytest.approx(56 * PS) and not cycle.lost
    assert loop.step(0).error == pytest.approx(28 * PS)

    loop.vctrl = 0.27          # 258 ps, so +64 ps, past the limit
    cycles = [loop.step(0) for _ in range(50)]
    assert all(c.lost and c.far for c in cycles)
    assert cycles[-1].error == pytest.approx(64 * PS)
    assert loop.vctrl == pytest.approx(0.27)


def test_the_capture_limit_holds_on_the_late_side_only():
    loop = model.Mdll(linear_ring(capture_late=60 * PS), 8)
    loop.vctrl = 0.43          # 242 ps, so the start is -64 ps
    errors = [loop.step(0) for _ in range(3)]
    assert not any(c.lost for c in errors)
    np.testing.assert_allclose([c.error for c in errors], [-64 * PS, -32 * PS, -16 * PS], rtol=1e-9)


def test_the_capture_limit_reads_the_ring_and_not_the_offset():
    # e_off moves where the pump balances, not how late the ring's edge comes
    p = linear_ring(capture_late=60 * PS, e_off=[10 * PS])
    loop = model.Mdll(p, 8)
    loop.vctrl = 0.2825        # +54 ps from the ring, +64 ps with the offset
    assert not loop.step(0).lost
    loop = model.Mdll(linear_ring(capture_late=60 * PS, e_off=[-10 * PS]), 8)
    loop.vctrl = 0.27          # +64 ps from the ring, +54 ps with the offset
    assert loop.step(0).lost


def test_a_pump_with_the_wrong_sign_drives_the_error_away():
    loop = model.Mdll(linear_ring(G=-0.2), 8)
    loop.vctrl = 0.34
    errors = [abs(loop.step(0).error) for _ in range(5)]
    assert all(b > a for a, b in zip(errors, errors[1:]))


def test_modes_give_their_ring_cycles_and_no_comparison():
    p = linear_ring()
    loop = model.Mdll(p, 8)
    free = loop.step(0, inject=False)
    assert free.ring_cycles == pytest.approx(8.0) and free.error is None and not free.far
    parked = loop.step(0, park=True)
    assert parked.ring_cycles == 1.0 and parked.error is None
    assert loop.step(0, park=True, reference=False).ring_cycles == 0.0
    assert loop.step(0, pump=False).error is None


def test_a_missing_reference_edge_pumps_down_once_and_stalls_the_ring():
    p = linear_ring()
    loop = model.Mdll(p, 8)
    cycle = loop.step(0, reference=False)
    # 8 cycles of 250 ps plus a 1375 ps wait in the mux per slot
    assert cycle.ring_cycles == pytest.approx(8 * 2.0 / 3.375)
    assert cycle.far and cycle.error is None
    assert loop.vctrl == pytest.approx(0.33)


def test_bias_off_runs_the_ring_at_zero_volts_and_droops():
    p = linear_ring()
    loop = model.Mdll(p, 8)
    loop.vctrl = 0.3
    cycle = loop.step(0, bias=False, inject=False)
    assert cycle.ring_cycles == pytest.approx(2000 / 285)
    assert loop.vctrl == pytest.approx(0.3 - 2e-6)


def test_pump_off_droops_and_preset_pulls_to_mid_rail():
    p = linear_ring()
    loop = model.Mdll(p, 8)
    loop.step(0, pump=False, inject=False)
    assert loop.vctrl == pytest.approx(0.35 - 2e-6)
    loop.vctrl = 0.25
    loop.step(0, pump=False, inject=False, preset=True)
    assert loop.vctrl == pytest.approx(0.35 - (0.1 + 2e-6) * math.exp(-0.8))


def test_the_pump_stops_at_its_reach():
    loop = model.Mdll(linear_ring(capture_late=600 * PS), 8)
    loop.vctrl = 0.64
    loop.step(0, reference_phase=500 * PS)
    assert loop.vctrl == pytest.approx(0.65)


@pytest.mark.parametrize("ratio", [5, 9, 7.5])
def test_mdll_refuses_other_ratios(ratio):
    with pytest.raises(ValueError):
        model.Mdll(linear_ring(), ratio)


# Bandwidth, settling and the step

@pytest.mark.parametrize("G, mhz", [(0.0956, 8.0), (0.156, 13.53), (0.2677, 25.0)])
def test_bandwidth_at_the_gain_limits(G, mhz):
    assert model.bandwidth_hz(G, T_REF) / 1e6 == pytest.approx(mhz, abs=0.01)


def test_bandwidth_of_loops_that_do_not_track():
    assert model.bandwidth_hz(-0.1, T_REF) == 0.0
    assert model.bandwidth_hz(2.1, T_REF) == 0.0
    assert model.bandwidth_hz(1.5, T_REF) == pytest.approx(250e6)


def test_settle_time_worked_by_hand():
    # errors 80, 40, 20, 10, 5, 2.5, 1.25 ps: the last one above 2 ps is cycle 5
    assert model.settle_time(linear_ring(), 8, 0, 80 * PS) == pytest.approx(6 * T_REF, rel=1e-9, abs=0)


def test_settle_time_at_the_bandwidth_floor():
    # 55.6 ps (10 degrees) times 0.9044^k is 2.02 ps at k = 33 and 1.82 ps at k = 34
    assert model.settle_time(linear_ring(G=0.0956), 8, 0, 55.6 * PS) == pytest.approx(34 * T_REF, rel=1e-9, abs=0)


def test_step_excursion_matches_the_closed_loop():
    p = linear_ring(G=0.16)
    excursion = model.step_excursion(p, 8, 0, 20 * PS)
    pump = p.pump_late[0]
    np.testing.assert_allclose(excursion, model.linear_excursion(0.16, pump, 20 * PS, T_REF),
                               rtol=1e-6, atol=1e-9)
    # a late reference makes fb early, so the pump pulls vctrl down first
    assert excursion[0] == pytest.approx(-pump * -20 * PS)
    assert excursion[0] < 0


def test_step_excursion_of_a_tilted_band_with_unequal_sides():
    # the step's window is early: 20 ps at 0.4 mV/ps pulls vctrl down 8 mV, and every later
    # window is late, so the excursion decays by 1 - 8 x 116 ps/V x 0.6 mV/ps a cycle
    excursion = model.step_excursion(tilted_ring(), 8, 16, 20 * PS, cycles=12)
    np.testing.assert_allclose(excursion, -8e-3 * (1 - 0.5568) ** np.arange(12), rtol=1e-6)
    assert model.decay_gain(excursion) == pytest.approx(0.5568, rel=1e-6)


@pytest.mark.parametrize("G", [0.0956, 0.16, 0.2677])
def test_decay_gain_from_a_synthetic_decay(G):
    assert model.decay_gain(decay(G)) == pytest.approx(G, rel=1e-6)
    assert model.decay_gain(np.r_[0.0, -decay(G)]) == pytest.approx(G, rel=1e-6)


@pytest.mark.parametrize("bad", [[1.0], [0.0, 0.0, 0.0], [1.0, np.nan, 0.5], [[1.0, 0.5]]])
def test_decay_gain_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        model.decay_gain(bad)


# R12 agreement

def test_error_pct_sees_the_gain_through_the_sum():
    assert model.error_pct(decay(0.16), decay(0.10)) > 20.0
    assert model.error_pct(decay(0.16), decay(0.15)) < 20.0
    assert model.error_pct(decay(0.16), decay(0.15)) == pytest.approx(
        100 * abs(np.sum(decay(0.16)) / np.sum(decay(0.15)) - 1))


def test_error_pct_takes_the_worse_of_peak_and_sum():
    base = decay(0.16)
    peak_off = base.copy()
    peak_off[0] *= 1.3              # peak 30 % off, sum about 5 % off
    assert model.error_pct(peak_off, base) == pytest.approx(30.0)
    sum_off = base.copy()
    sum_off[5:] *= 1.5              # peak equal, sum far off
    expected = 100 * abs(sum_off.sum() / base.sum() - 1)
    assert model.error_pct(sum_off, base) == pytest.approx(expected)
    assert expected > 10


def test_error_pct_sees_a_wrong_sign():
    assert model.error_pct(-decay(0.16), decay(0.16)) == pytest.approx(200.0)


@pytest.mark.parametrize("m, t", [
    ([1.0, 0.5], [1.0, 0.5, 0.25]),
    ([1.0, np.nan], [1.0, 0.5]),
    ([1.0, 0.5], [0.0, 0.0]),
    ([], []),
])
def test_error_pct_refuses_garbled_input(m, t):
    with pytest.raises(ValueError):
        model.error_pct(m, t)


# Parameter files

def test_params_round_trip(tmp_path):
    p = linear_ring()
    path = tmp_path / "params.toml"
    p.save(path, "a test")
    assert path.read_text().splitlines()[0] == "# generated by a test"
    q = model.Params.load(path)
    assert q == p
    q.save(tmp_path / "again.toml")
    assert (tmp_path / "again.toml").read_text() == path.read_text()


def test_params_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        model.Params.load(tmp_path / "none.toml")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cf = ", "cf_typo = "),
    lambda text: text.replace("vdd = 0.7", 'vdd = "0.7"'),
    lambda text: text.replace("vdd = 0.7", "vdd = nan"),
    lambda text: text.replace("ring_scale = [1.0, 1.0]", "ring_scale = [1.0]"),
    lambda text: text.replace("band_weight = [", "band_weight = [1e-12, "),
    lambda text: text.replace("corner = ", "corner = [") ,
    lambda text: text[: len(text) // 2],
    lambda text: "",
])
def test_params_garbled_file_fails(tmp_path, edit):
    path = tmp_path / "params.toml"
    linear_ring().save(path, "a test")
    path.write_text(edit(path.read_text()))
    with pytest.raises(ValueError):
        model.Params.load(path)


@pytest.mark.parametrize("limit", [0.0, -50 * PS])
def test_params_refuse_a_capture_limit_that_is_not_positive(limit):
    with pytest.raises(ValueError):
        linear_ring(capture_late=limit)


def test_params_refuse_an_unordered_voltage_list():
    with pytest.raises(ValueError):
        linear_ring(ring_vctrl=[0.7, 0.0])


def test_the_committed_tt_table_loads():
    p = model.Params.load(ROOT / "model" / "params_tt.toml")
    assert p.corner == "tt"
    assert p.vdd == pytest.approx(0.7)
