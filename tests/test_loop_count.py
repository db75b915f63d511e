"""Count stop of the loop run and the recovery from one missing reference edge."""

import math

import numpy as np
import pytest

import loop
import measure
import spicekit

PS = 1e-12
NS = 1e-9
T = 2 * NS


def settling(held):
    """Ten windows falling 3 ps each from 30 ps to 3 ps, then `held` windows of
    +-0.5 ps around zero: the lock point is window 10."""
    errors = [30 - 3 * k for k in range(10)] + [0.5 * (-1) ** k for k in range(held)]
    times = 5 * NS + T * np.arange(len(errors))
    return times, np.array(errors) * PS


def test_lock_is_taken_once_twenty_windows_have_held():
    times, errors = settling(21)
    lock, done = measure.held_lock(times, errors, covered=times[-1] + T / 2, bound=200 * NS)
    assert done
    assert lock == pytest.approx(times[10])


def test_lock_waits_for_the_twentieth_held_window():
    times, errors = settling(20)
    assert measure.held_lock(times, errors, covered=times[-1] + T / 2, bound=200 * NS) == (None, False)


def test_a_loop_that_never_settles_ends_at_the_bound():
    times = 5 * NS + T * np.arange(100)
    errors = 5 * PS * (-1) ** np.arange(100)
    assert measure.held_lock(times, errors, covered=150 * NS, bound=196 * NS) == (None, False)
    assert measure.held_lock(times, errors, covered=196 * NS, bound=196 * NS) == (None, True)


def test_held_lock_refuses_a_garbled_bound():
    times, errors = settling(21)
    with pytest.raises(ValueError):
        measure.held_lock(times, errors, covered="late", bound=200 * NS)
    with pytest.raises(ValueError):
        measure.held_lock(times[:-1], errors, covered=0.0, bound=200 * NS)


def dropout(after, level=-8.0, gap=T):
    """Three windows at `level` ps, then the windows after the missing edge (ps, NaN for an
    empty one) `gap` apart; the edge is left out at the first of them."""
    before = 5 * NS + T * np.arange(3)
    t_drop = before[-1] + T
    times = np.concatenate([before, t_drop + gap * np.arange(len(after))])
    errors = np.array([level] * 3 + list(after)) * PS
    return times, errors, t_drop


# the ff run of the missing-edge note: back within 16 ps of -8 ps from the eighth window
RECOVERING = [math.nan, -700, 29, 25, 20, 15, 10, 7, 3, -2, -5, -7]


def test_recovery_counts_the_windows_until_the_error_stays_in():
    times, errors, t_drop = dropout(RECOVERING)
    recovery, worst, done = measure.dropout_recovery(times, errors, t_drop, T)
    assert (recovery, done) == (7, True)
    assert worst == pytest.approx(692 * PS)


def test_recovery_waits_until_it_has_held_four_windows():
    times, errors, t_drop = dropout(RECOVERING[:10])
    assert measure.dropout_recovery(times, errors, t_drop, T)[::2] == (None, False)


def test_recovery_is_measured_from_the_level_before():
    # the same windows against +8 ps before: 25 ps is out, 20 ps is in
    times, errors, t_drop = dropout(RECOVERING, level=8.0)
    recovery, worst, done = measure.dropout_recovery(times, errors, t_drop, T)
    assert (recovery, done) == (4, True)
    assert worst == pytest.approx(708 * PS)


def test_worst_is_the_largest_distance_in_either_order():
    late = [math.nan, 40, -300, 10, 0, -5, -8, -8, -8]
    early = [math.nan, -300, 40, 10, 0, -5, -8, -8, -8]
    for after in (late, early):
        times, errors, t_drop = dropout(after)
        recovery, worst, done = measure.dropout_recovery(times, errors, t_drop, T)
        assert (recovery, done) == (4, True)
        assert worst == pytest.approx(292 * PS)


def test_a_loop_thrown_out_of_step_has_not_recovered():
    # three empty windows and one far one, over and over (the ff note before the longer fallback)
    after = [math.nan, math.nan, math.nan, -362, math.nan, math.nan, math.nan, -288] * 2
    times, errors, t_drop = dropout(after)
    recovery, worst, done = measure.dropout_recovery(times, errors, t_drop, T)
    assert (recovery, done) == (None, True)
    assert worst == pytest.approx(354 * PS)


def test_windows_in_the_lock_window_but_not_one_period_apart_are_no_recovery():
    times, errors, t_drop = dropout([math.nan, -700] + [-8] * 14, gap=2.6 * NS)
    assert measure.dropout_recovery(times, errors, t_drop, T)[::2] == (None, True)


def test_recovery_after_the_last_window_followed_counts_as_none():
    after = [math.nan, -700] + [40 - 2 * k for k in range(14)] + [-8] * 4
    times, errors, t_drop = dropout(after)
    assert measure.dropout_recovery(times, errors, t_drop, T)[::2] == (None, True)


def test_incomplete_windows_before_the_missing_edge_fail():
    times, errors, t_drop = dropout(RECOVERING)
    errors[1] = math.nan
    with pytest.raises(ValueError):
        measure.dropout_recovery(times, errors, t_drop, T)
    with pytest.raises(ValueError):
        measure.dropout_recovery(times[2:], errors[2:], t_drop, T)
    with pytest.raises(ValueError):
        measure.dropout_recovery(times[::-1], errors, t_drop, T)


def test_the_run_bound_covers_the_latest_lock_and_the_dropout():
    # 150 ns of the lock rows, 20 held cycles, then the missing edge and its windows
    assert loop.LOCK_CYCLES * T == pytest.approx(150 * NS + 20 * T)
    bound = loop.CountedRun.bound()
    assert bound > loop.at_cycle(loop.INJECT_BY + loop.LOCK_CYCLES + 1 + loop.DROP_CYCLES + 1)
    assert bound == pytest.approx(258.75 * NS)


RC = """* gated pulse into an RC
Vp p 0 pulse(0 1 0 10p 10p 1n 2n)
Ven en 0 dc 1
Bg a 0 v=v(p)*v(en)
R1 a b 1k
C1 b 0 100f
.tran 4p 40n 0 4p uic
.save v(a) v(b)
.end
"""


def test_paused_run_alters_a_source_between_stops(tmp_path):
    # the pulse is high from 2k to 2k + 1 ns; the one at 10 ns is left out
    stops = []

    def pause(end):
        stops.append(end)
        wave = spicekit.read_wrdata(tmp_path / "rc.dat", ["a", "b"])
        assert wave["time"][-1] == pytest.approx(end)
        if len(stops) == 1:
            return 11.5 * NS, ["alter ven dc=0"]
        if len(stops) == 2:
            return 14.5 * NS, ["alter ven dc=1"]
        return None

    spicekit.run_paused(RC, tmp_path, "rc", 40 * NS, 9.5 * NS, pause)
    assert stops == pytest.approx([9.5 * NS, 11.5 * NS, 14.5 * NS], abs=10 * PS)
    wave = spicekit.read_wrdata(tmp_path / "rc.dat", ["a", "b"])
    t, a = wave["time"], wave["a"]
    assert a[(t > 10.1 * NS) & (t < 10.9 * NS)].max() == 0
    for high in (8, 12, 14):
        assert a[(t > (high + 0.1) * NS) & (t < (high + 0.9) * NS)].min() == pytest.approx(1)


def test_paused_run_refuses_a_stop_past_its_bound(tmp_path):
    with pytest.raises(spicekit.BenchError):
        spicekit.run_paused(RC, tmp_path, "rc", 40 * NS, 8.5 * NS, lambda end: (41 * NS, []))


def test_paused_run_fails_on_an_analysis_that_stops_short(tmp_path):
    broken = RC.replace("R1 a b 1k", "R1 a b 1k\nR2 b c 1k\nVbad c 0 dc 1\nVshort c 0 dc 2")
    with pytest.raises(spicekit.BenchError):
        spicekit.run_paused(broken, tmp_path, "rc", 40 * NS, 8.5 * NS, lambda end: None)


class Corner:
    vdd = 0.7


def stub_windows(monkeypatch, t_start, times, errors):
    monkeypatch.setattr(loop, "compared", lambda corner, wave: (t_start, np.asarray(times), np.asarray(errors)))


def start_windows(held):
    """Windows from 23 ns, one a reference cycle: the 10 degree start falling to zero by
    window 10, then `held` windows at zero."""
    errors = [55 - 5.5 * k for k in range(10)] + [0.0] * held
    times = loop.REF_START + T * (11 + np.arange(len(errors)))
    return times, np.array(errors) * PS


def test_the_run_stops_again_just_as_the_twentieth_window_holds(monkeypatch, tmp_path):
    # the lock window and 16 after it: four more are needed
    times, errors = start_windows(17)
    stub_windows(monkeypatch, 22.5 * NS, times, errors)
    run = loop.CountedRun(Corner(), tmp_path)
    run.cycle = 37
    assert run.settling(None, loop.at_cycle(37)) == (loop.at_cycle(41), [])


def test_a_held_lock_leaves_out_the_next_pulse(monkeypatch, tmp_path):
    times, errors = start_windows(21)
    stub_windows(monkeypatch, 22.5 * NS, times, errors)
    run = loop.CountedRun(Corner(), tmp_path)
    run.cycle = 41
    assert run.settling("wave", loop.at_cycle(41)) == (loop.at_cycle(42), ["alter vref_en dc=0"])
    assert run.drop == 42
    assert run.pause(loop.at_cycle(42)) == (loop.at_cycle(44), ["alter vref_en dc=1"])


def test_no_lock_by_the_bound_fails(monkeypatch, tmp_path):
    times = loop.REF_START + T * (11 + np.arange(96))
    errors = 6 * PS * (-1) ** np.arange(96)
    errors[0] = 55 * PS
    stub_windows(monkeypatch, 22.5 * NS, times, errors)
    run = loop.CountedRun(Corner(), tmp_path)
    run.cycle = 100
    assert run.settling(None, loop.at_cycle(100)) == (loop.at_cycle(105), [])
    run.cycle = 105
    with pytest.raises(spicekit.BenchError, match="not settled"):
        run.settling(None, loop.at_cycle(106))


def test_a_start_far_from_ten_degrees_fails(monkeypatch, tmp_path):
    times, errors = start_windows(0)
    stub_windows(monkeypatch, 22.5 * NS, times, errors / 2)
    with pytest.raises(spicekit.BenchError, match="start error"):
        loop.CountedRun(Corner(), tmp_path).settling(None, loop.at_cycle(25))


def test_the_recovery_ends_the_run(monkeypatch, tmp_path):
    times, errors, t_drop = dropout(RECOVERING)
    stub_windows(monkeypatch, 1 * NS, times, errors)
    run = loop.CountedRun(Corner(), tmp_path)
    run.drop = round((t_drop - loop.REF_START) / T)
    run.cycle = run.drop + 10
    assert run.following("wave", loop.at_cycle(run.cycle)) is None
    assert run.recovery == 7 and run.wave == "wave"
