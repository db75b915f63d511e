"""Known-answer tests for the select windows, the comparison errors and the tuning of the ring."""

import numpy as np
import pytest

import injection
import select_windows as sw
import spicekit

PS = 1e-12
NS = 1e-9


def ring_start(period, ratio=8, cycles=2, retire=30 * PS, lead=100 * PS):
    """Edges of a run whose park window closes just after a reference edge at 0, with the
    ring's edge `lead` before the later of its own and the reference edge in each window."""
    ref = np.arange(cycles + 1) * 2 * NS
    fb, sel_rise, sel_fall = [], [], [retire]
    for k in range(cycles):
        rises = ref[k] + period * np.arange(1, ratio + 1)
        fb += list(rises)
        sel_rise.append(min(rises[-1], ref[k + 1]) - lead)
        sel_fall.append(max(rises[-1], ref[k + 1]) + retire)
    return ref, np.array(fb), np.array(sel_rise), np.array(sel_fall)


def records_for(period, ratio=8, cycles=2):
    ref, fb, sel_rise, sel_fall = ring_start(period, ratio, cycles)
    found = sw.windows(sel_rise, sel_fall)
    t_inject = sw.first_injection(found, ref)
    return sw.compare(found, ref, fb, ratio, found[0][1]), t_inject


# Windows and the first injected edge

def test_windows_pair_rises_with_falls_and_keep_the_park_window():
    found = sw.windows([1.0 * NS, 3.0 * NS], [0.2 * NS, 1.1 * NS, 3.2 * NS])
    assert np.isnan(found[0][0]) and found[0][1] == pytest.approx(0.2 * NS)
    assert found[1:] == [(pytest.approx(1.0 * NS), pytest.approx(1.1 * NS)),
                         (pytest.approx(3.0 * NS), pytest.approx(3.2 * NS))]


def test_windows_drop_an_unclosed_window():
    assert len(sw.windows([1.0 * NS, 3.0 * NS], [1.1 * NS])) == 1


def test_windows_reject_a_double_rise_and_garbled_times():
    with pytest.raises(ValueError):
        sw.windows([1.0 * NS, 1.05 * NS], [1.1 * NS, 1.2 * NS])
    with pytest.raises(ValueError):
        sw.windows([2.0 * NS, 1.0 * NS], [3.0 * NS])
    with pytest.raises(ValueError):
        sw.windows([1.0 * NS, np.nan], [3.0 * NS])


def test_first_injection_is_the_edge_that_closes_the_park_window():
    found = sw.windows([1.9 * NS], [2.03 * NS, 2.2 * NS])
    assert sw.first_injection(found, [0.0, 2.0 * NS, 4.0 * NS]) == pytest.approx(2.0 * NS)


def test_first_injection_fails_without_a_nearby_reference_edge():
    found = sw.windows([], [2.03 * NS])
    with pytest.raises(ValueError):
        sw.first_injection(found, [1.0 * NS])
    with pytest.raises(ValueError):
        sw.first_injection(found, [3.0 * NS])
    with pytest.raises(ValueError):
        sw.first_injection([], [1.0 * NS])


# Comparisons

def test_late_ring_reads_its_detuning_with_the_right_sign():
    records, t_inject = records_for(260 * PS)
    assert t_inject == pytest.approx(0.0)
    assert len(records) == 2
    for record in records:
        assert record["error"] == pytest.approx(80 * PS, abs=0.01 * PS)
        assert record["detuning"] == pytest.approx(80 * PS, abs=0.01 * PS)
        assert record["period"] == pytest.approx(260 * PS)
        assert record["cycle_edges"] == 8
        assert sw.detector_error(record) == pytest.approx(80 * PS, abs=0.01 * PS)


def test_early_ring_reads_a_negative_error():
    records, _ = records_for(240 * PS, ratio=6)
    assert records[0]["error"] == pytest.approx(-560 * PS, abs=0.01 * PS)
    assert records[0]["detuning"] == pytest.approx(-560 * PS, abs=0.01 * PS)
    assert records[0]["cycle_edges"] == 6


def test_compare_rejects_a_ratio_outside_six_to_eight():
    ref, fb, sel_rise, sel_fall = ring_start(250 * PS)
    with pytest.raises(ValueError):
        sw.compare(sw.windows(sel_rise, sel_fall), ref, fb, 9, 30 * PS)


def test_detector_error_of_a_lone_edge_runs_to_the_close():
    refs_only = {"ref": np.array([2.0 * NS]), "fb": np.array([]), "close": 2.05 * NS}
    fb_only = {"ref": np.array([]), "fb": np.array([2.0 * NS]), "close": 2.07 * NS}
    neither = {"ref": np.array([]), "fb": np.array([]), "close": 2.07 * NS}
    assert sw.detector_error(refs_only) == pytest.approx(50 * PS)
    assert sw.detector_error(fb_only) == pytest.approx(-70 * PS)
    assert sw.detector_error(neither) == 0.0


def test_a_lost_fb_edge_shows_as_a_cycle_error():
    ref, fb, sel_rise, sel_fall = ring_start(250 * PS)
    fb = np.delete(fb, 3)
    found = sw.windows(sel_rise, sel_fall)
    records = sw.compare(found, ref, fb, 8, found[0][1])
    assert sw.cycle_errors(records, 8) == 1


# Verdict on a detuned start

def test_verdict_passes_a_start_that_reads_its_detuning():
    records, _ = records_for(260 * PS)
    assert sw.start_verdict(records, 2, 8, 75 * PS, 0.0) == []


def test_verdict_fails_a_detuning_short_of_or_far_past_the_target():
    records, _ = records_for(260 * PS)
    assert sw.start_verdict(records, 2, 8, 85 * PS, 0.0)
    assert sw.start_verdict(records, 2, 8, 60 * PS, 0.0)
    assert sw.start_verdict(records, 2, 8, -80 * PS, 0.0)


def test_verdict_fails_a_window_off_the_offset_in_either_direction():
    records, _ = records_for(260 * PS)
    assert sw.start_verdict(records, 2, 8, 75 * PS, 6 * PS)
    assert sw.start_verdict(records, 2, 8, 75 * PS, -6 * PS)
    assert sw.start_verdict(records, 2, 8, 75 * PS, 4 * PS) == []


def test_verdict_fails_a_missing_window_or_edge():
    records, _ = records_for(260 * PS)
    assert sw.start_verdict(records[:1], 2, 8, 75 * PS, 0.0)
    broken = dict(records[1], fb=np.array([]), error=np.nan)
    assert sw.start_verdict([records[0], broken], 2, 8, 75 * PS, 0.0)
    assert sw.start_verdict([], 1, 8, 75 * PS, 0.0)


def test_fallback_delays_are_the_windows_without_a_reference_edge():
    found = [(np.nan, 0.1 * NS), (1.0 * NS, 1.1 * NS), (3.0 * NS, 3.6 * NS), (6.0 * NS, 6.4 * NS)]
    delays = sw.fallback_delays(found, [1.05 * NS], 0.5 * NS)
    np.testing.assert_allclose(delays, [0.6 * NS, 0.4 * NS])
    swapped = [found[0], found[1], (3.0 * NS, 3.4 * NS), (6.0 * NS, 6.6 * NS)]
    np.testing.assert_allclose(sw.fallback_delays(swapped, [1.05 * NS], 0.5 * NS), [0.4 * NS, 0.6 * NS])


# Step plus count and the run's schedule

def test_step_count_known_answers():
    assert injection.step_count(0.02, 8) == pytest.approx(55.625 * PS)
    assert injection.step_count(0.02, 6) == pytest.approx(60.833 * PS, abs=0.001 * PS)
    with pytest.raises(ValueError):
        injection.step_count(0.0, 8)


def high_at_start(arrival):
    """The reference rises `arrival` before park arrives at LEAD: its level at t = 0."""
    return (arrival - injection.LEAD) % injection.T_REF < injection.T_REF / 2


def test_schedule_retimes_on_the_next_falling_edge():
    lead = injection.LEAD
    early = injection.schedule(0.1 * NS, 2)
    assert early["ref_high_at_start"] == high_at_start(0.1 * NS)
    assert early["first"] == pytest.approx(lead + 1.9 * NS)
    assert early["stop"] == pytest.approx(lead + 1.9 * NS + 4 * NS + injection.TAIL)
    late = injection.schedule(1.7 * NS, 1, lost_span=10 * NS)
    assert late["ref_high_at_start"] == high_at_start(1.7 * NS)
    assert late["first"] == pytest.approx(lead + 2.3 * NS)
    assert late["stop"] == pytest.approx(lead + 4.3 * NS + 10 * NS + injection.TAIL)


def test_schedule_reference_has_no_edge_after_the_last_window_when_lost():
    plan = injection.schedule(0.9 * NS, 1, lost_span=10 * NS)
    times = [float(x) for x in plan["ref_pwl"].split()[::2]]
    assert max(times) < plan["last"] + 1.01 * NS
    assert np.all(np.diff(times) > 0)


def test_schedule_rejects_bad_arrivals_and_windows():
    with pytest.raises(ValueError):
        injection.schedule(2.5 * NS, 1)
    with pytest.raises(ValueError):
        injection.schedule(0.1 * NS, 0)
    # an arrival that puts a reference edge 5 ps after the start of the run
    with pytest.raises(ValueError):
        injection.schedule((injection.LEAD - 0.005 * NS) % injection.T_REF, 1)


# Tuning on a ring model

class ModelRig:
    """Ring period rising 3 ps a band from 200 ps, falling 30 % per volt of vctrl."""
    vdd = 0.7
    ring_stop = 3.1 * NS

    def __init__(self):
        self.calls = 0

    def ring_periods(self, points, name, stop):
        self.calls += 1
        periods = [(200 + 3 * code) * PS * (1 - 0.3 * (v - 0.35)) for code, v in points]
        return [t if t < stop / 3 else np.nan for t in periods]


def test_tuning_finds_band_and_vctrl_for_a_period():
    tuning = injection.Tuning(ModelRig())
    tuning.measure([(c, 0.35) for c in (0, 21, 42, 63)])
    assert tuning.code_for(263 * PS) == 21
    slope = tuning.slope(21)
    assert slope == pytest.approx(-0.3, rel=1e-6)
    code, vctrl = tuning.setting(265 * PS, slope)
    assert tuning.predicted(code, vctrl, slope) == pytest.approx(265 * PS, rel=1e-9)
    assert 0.21 <= vctrl <= 0.49
    assert tuning.step(21) == pytest.approx(3 / 263, rel=1e-6)


def test_tuning_fails_for_a_period_no_band_reaches():
    tuning = injection.Tuning(ModelRig())
    tuning.measure([(c, 0.35) for c in (0, 21, 42, 63)])
    with pytest.raises(spicekit.BenchError):
        tuning.setting(450 * PS, -0.3)


def test_tuning_leaves_out_rings_too_slow_for_the_run():
    tuning = injection.Tuning(ModelRig())
    tuning.measure([(c, 0.35) for c in (0, 16, 32, 48)], stop=1.0 * NS, slow_ok=True)
    codes, periods = tuning.mid_periods()
    assert codes == [0, 16, 32]
    calls = tuning.rig.calls
    tuning.measure([(48, 0.35)], stop=1.0 * NS)
    assert tuning.known[(48, 0.35)] == pytest.approx(344 * PS)
    assert tuning.rig.calls == calls + 2
    with pytest.raises(spicekit.BenchError):
        tuning.measure([(200, 0.35)], stop=1.0 * NS)


def test_tuning_extends_the_measured_bands_for_a_slower_ring():
    tuning = injection.Tuning(ModelRig())
    tuning.measure([(c, 0.35) for c in (0, 16, 32, 48)], stop=1.0 * NS, slow_ok=True)
    assert tuning.code_for((200 + 3 * 40) * PS) == 40
    assert tuning.code_for(150 * PS) == 0


# Reruns after a solver stall

class StallCorner:
    def __init__(self, folder):
        self.dir = folder


def stalling_rig(tmp_path, monkeypatch, stalls, message="Timestep too small; time = 1e-9"):
    """A rig whose first `stalls` runs leave a stalled log behind."""
    rig = injection.Rig.__new__(injection.Rig)
    rig.corner, rig.step = StallCorner(tmp_path), injection.STEP
    calls = []

    def run(deck, workdir, name, tstop=None):
        calls.append((name, deck))
        if len(calls) <= stalls:
            (tmp_path / f"{name}.log").write_text(f"doAnalyses: TRAN:  {message}\n")
            raise spicekit.BenchError(f"{name}: ngspice exited 1")
        return ""

    monkeypatch.setattr(spicekit, "run", run)
    return rig, calls


def test_a_stalled_run_is_run_again_with_tighter_settings(tmp_path, monkeypatch):
    rig, calls = stalling_rig(tmp_path, monkeypatch, 1)
    done = rig._simulate(lambda label, step, options: f"{label} {step} {options}", "x", 1e-9)
    assert done == "x_retry1"
    assert [name for name, _ in calls] == ["x", "x_retry1"]
    assert "reltol=5e-4" in calls[1][1]


def test_a_run_that_keeps_stalling_fails(tmp_path, monkeypatch):
    rig, calls = stalling_rig(tmp_path, monkeypatch, 5)
    with pytest.raises(spicekit.BenchError):
        rig._simulate(lambda label, step, options: label, "x", 1e-9)
    assert len(calls) == 1 + len(injection.RETRIES)


def test_a_run_that_fails_otherwise_is_not_rerun(tmp_path, monkeypatch):
    rig, calls = stalling_rig(tmp_path, monkeypatch, 1, message="singular matrix")
    with pytest.raises(spicekit.BenchError):
        rig._simulate(lambda label, step, options: label, "x", 1e-9)
    assert len(calls) == 1


def test_vi_settle_of_a_corner_without_a_figure_is_the_longest():
    assert injection.vi_settle("tt") < injection.vi_settle("ss")
    assert injection.vi_settle("slow_cold") == max(injection.VI_SETTLE.values())


def test_schedule_moves_with_its_lead():
    early = injection.schedule(0.9 * NS, 2, lead=1.45 * NS)
    late = injection.schedule(0.9 * NS, 2, lead=2.25 * NS)
    assert late["first"] - early["first"] == pytest.approx(0.8 * NS)
    assert late["stop"] - early["stop"] == pytest.approx(0.8 * NS)


# Capture limit of a late ring

def test_capture_verdict_judges_a_late_start_by_its_own_detuning():
    records, _ = records_for(260 * PS)
    assert sw.capture_verdict(records, 2, 8, 0.0) == []
    assert sw.capture_verdict(records, 2, 8, 6 * PS)
    assert sw.capture_verdict(records, 2, 8, -6 * PS)


def test_capture_verdict_fails_a_lost_edge_or_window():
    records, _ = records_for(260 * PS)
    broken = dict(records[1], fb=np.array([]), error=np.nan)
    assert sw.capture_verdict([records[0], broken], 2, 8, 0.0)
    assert sw.capture_verdict(records[:1], 2, 8, 0.0)
    assert sw.capture_verdict([dict(records[0], detuning=np.nan)], 1, 8, 0.0)
    assert sw.capture_verdict([], 2, 8, 0.0)


def threshold_probe(limit, lag=0.0):
    """A ring that comes `lag` later than aimed and reads true up to `limit`."""
    def probe(aim):
        return aim + lag, aim + lag <= limit
    return probe


def test_bisection_finds_a_known_limit_within_its_bracket():
    limit, probes = sw.late_bisection(threshold_probe(56 * PS), 27 * PS, 70 * PS, 4)
    assert len(probes) == 4
    assert 56 * PS - (70 - 27) * PS / 16 <= limit <= 56 * PS
    assert [aim for aim, _, _ in probes][:2] == [pytest.approx(48.5 * PS), pytest.approx(59.25 * PS)]


def test_bisection_keeps_the_lateness_the_ring_gave():
    limit, probes = sw.late_bisection(threshold_probe(56 * PS, lag=2 * PS), 27 * PS, 70 * PS, 4)
    assert all(late == pytest.approx(aim + 2 * PS) for aim, late, _ in probes)
    assert limit == max(late for _, late, ok in probes if ok)
    assert limit <= 56 * PS


def test_bisection_that_never_reads_true_returns_its_low_end():
    limit, probes = sw.late_bisection(threshold_probe(10 * PS), 27 * PS, 70 * PS, 3)
    assert limit == 27 * PS
    assert not any(ok for _, _, ok in probes)


def test_bisection_takes_the_aim_of_a_start_that_lost_its_ring():
    def probe(aim):
        return (np.nan, False) if aim > 50 * PS else (aim, True)
    limit, probes = sw.late_bisection(probe, 20 * PS, 100 * PS, 3)
    # 60 fails without a lateness, so the next probes lie below it
    assert [aim for aim, _, _ in probes] == [pytest.approx(60 * PS), pytest.approx(40 * PS), pytest.approx(50 * PS)]
    assert limit == pytest.approx(50 * PS)


def test_bisection_refuses_garbled_input():
    with pytest.raises(ValueError):
        sw.late_bisection(threshold_probe(56 * PS), 70 * PS, 27 * PS, 4)
    with pytest.raises(ValueError):
        sw.late_bisection(threshold_probe(56 * PS), 27 * PS, np.nan, 4)
    with pytest.raises(ValueError):
        sw.late_bisection(threshold_probe(56 * PS), 27 * PS, 70 * PS, 0)
    with pytest.raises(ValueError):
        sw.late_bisection(lambda aim: (np.nan, True), 27 * PS, 70 * PS, 2)


@pytest.mark.parametrize("limits, least", [({6: 65 * PS, 8: 55 * PS}, 55 * PS), ({6: 50 * PS, 8: 60 * PS}, 50 * PS)])
def test_capture_limit_is_the_smaller_ratio(limits, least):
    assert sw.capture_limit(limits) == least


@pytest.mark.parametrize("limits", [{8: 55 * PS}, {6: 65 * PS, 8: np.nan}, {6: 65 * PS, 7: 60 * PS, 8: 55 * PS}, {}])
def test_capture_limit_refuses_a_missing_ratio_or_figure(limits):
    with pytest.raises(ValueError):
        sw.capture_limit(limits)


def test_late_capture_brackets_from_the_starts_already_run(monkeypatch):
    import selection
    aims = []

    def fake_probe(rig, ratio, setting, offset, arrival, prefix):
        def probe(aim):
            aims.append(aim)
            return aim, aim <= 90 * PS
        return probe

    monkeypatch.setattr(selection, "late_probe", fake_probe)
    known = [(0.0, True), (63 * PS, True), (40 * PS, False), (165 * PS, False), (200 * PS, False)]
    limit = selection.late_capture(None, 6, None, 0.0, 0.9 * NS, known, runs=1)
    assert aims == [pytest.approx(114 * PS)]
    assert limit == pytest.approx(63 * PS)

    # no later start failed: the bracket ends at half a ring period, 125 ps at N = 8
    aims.clear()
    selection.late_capture(None, 8, None, 0.0, 0.5 * NS, [(25 * PS, True)], runs=1)
    assert aims == [pytest.approx(75 * PS)]
    aims.clear()
    selection.late_capture(None, 8, None, 0.0, 0.5 * NS, [(25 * PS, True), (165 * PS, False)], runs=1)
    assert aims == [pytest.approx(75 * PS)]

    with pytest.raises(spicekit.BenchError):
        selection.late_capture(None, 8, None, 0.0, 0.5 * NS, [(20 * PS, False), (np.nan, True)], runs=1)
    with pytest.raises(spicekit.BenchError):
        selection.late_capture(None, 8, None, 0.0, 0.5 * NS, [(130 * PS, True)], runs=1)
