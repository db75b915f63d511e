"""Measurement and retuning code of the logic bench."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import model  # noqa: E402
from cold_start import verdict  # noqa: E402
from logic_bench import case_names, listed_misses, summary  # noqa: E402
from logic_checks import (controls_off_edge, counts, declaring_blocks, first_change,  # noqa: E402
                          four_of_sixteen, lock_too_soon, lock_with_pump_off, loss_rule_mean_cycles,
                          retuned, search_bands, search_starts)
from model.sources import StaleTable  # noqa: E402
from simulate import outcomes, params_files  # noqa: E402

NS = 1000  # ps


@pytest.fixture(scope="module")
def params():
    return model.Params.load(ROOT / "model" / "params_tt.toml")


# output timelines

def test_first_change_after_a_time():
    changes = [(10, "lock", 1), (20, "lock", 0), (30, "lock", 1), (35, "irq", 1)]
    assert first_change(changes, "lock", 1) == 10
    assert first_change(changes, "lock", 1, 11) == 30
    assert first_change(changes, "irq", 0) is None


def test_lock_with_pump_off_sees_lock_before_pump():
    changes = [(100, "lock", 1), (200, "cp_en", 1)]
    assert lock_with_pump_off(changes) == [100]


def test_lock_with_pump_off_takes_a_time_step_whole_in_either_order():
    for together in ([(50, "cp_en", 1), (900, "lock", 1), (1000, "lock", 0), (1000, "cp_en", 0)],
                     [(50, "cp_en", 1), (900, "lock", 1), (1000, "cp_en", 0), (1000, "lock", 0)]):
        assert lock_with_pump_off(together) == []


def test_lock_with_pump_off_sees_lock_left_high():
    changes = [(50, "cp_en", 1), (900, "lock", 1), (1000, "cp_en", 0), (1004, "lock", 0)]
    assert lock_with_pump_off(changes) == [1000]


def test_lock_too_soon_at_the_64_cycle_bound():
    pump = 1000
    assert lock_too_soon([(pump, "cp_en", 1), (pump + 256 * NS, "lock", 1)]) == []
    assert lock_too_soon([(pump, "cp_en", 1), (pump + 252 * NS, "lock", 1)]) == [pump + 252 * NS]


def test_lock_too_soon_counts_from_the_last_pump_enable():
    changes = [(0, "cp_en", 1), (300 * NS, "cp_en", 0), (400 * NS, "cp_en", 1), (500 * NS, "lock", 1)]
    assert lock_too_soon(changes) == [500 * NS]
    assert lock_too_soon([(0, "lock", 1)]) == [0]


def test_four_of_sixteen_drops_on_the_fourth():
    assert four_of_sixteen([1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0] * 4) == []
    assert four_of_sixteen([1, 0, 0, 0] * 4) == [12]
    assert four_of_sixteen([0] * 40 + [1] * 4) == [43]
    assert four_of_sixteen([1, 1, 1] + [0] * 13 + [1]) == []


# retuned ring

def test_retuned_halves_every_frequency(params):
    v = params.v_preset
    f = 1 / model.ring_period(params, 10, v)
    shifted, k, s = retuned(params, 10, v, f / 2)
    assert k == pytest.approx(2.0) and s == 1.0
    for band, vctrl in ((0, v), (63, params.compliance[0]), (37, params.compliance[1])):
        assert model.ring_period(shifted, band, vctrl) == pytest.approx(2 * model.ring_period(params, band, vctrl), rel=1e-9)


def test_retuned_stretches_the_fine_range_about_mid_rail(params):
    v, top = params.v_preset, params.compliance[1]
    f_mid = 1 / model.ring_period(params, 0, v)
    f_top = 1 / model.ring_period(params, 0, top)
    wanted = f_mid * (1 + 0.5 * (f_top / f_mid - 1))
    shifted, k, s = retuned(params, 0, v, f_mid, top, wanted)
    assert k == pytest.approx(1.0)
    assert 0.4 < s < 0.6
    for band in (5, 40):
        moved = model.ring_period(shifted, band, top) - model.ring_period(shifted, band, v)
        assert moved == pytest.approx(k * s * (model.ring_period(params, band, top) - model.ring_period(params, band, v)), rel=1e-6)


def test_retuned_refuses_half_an_end_point(params):
    with pytest.raises(ValueError):
        retuned(params, 0, params.v_preset, 4e9, params.compliance[1])
    with pytest.raises(ValueError):
        retuned(params, 0, params.v_preset, -4e9)


# search figures

def test_counts_at_exactly_n_times_the_reference(params):
    band = 12
    vctrl = params.v_preset
    ratio = params.t_ref / model.ring_period(params, band, vctrl)
    assert counts(params, vctrl)[band] == pytest.approx(16 * ratio)


def test_search_bands_straddle_the_target(params):
    vctrl = params.v_preset
    every = counts(params, vctrl)
    for ratio in (6, 8):
        bands = search_bands(params, ratio, vctrl)
        assert bands and max(bands) - min(bands) <= 2
        assert every[min(bands)] > 16 * ratio - 1
        above = [band for band in range(64) if every[band] > 16 * ratio + 1]
        if above:
            assert min(bands) == max(above)


# results of a run

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="test_logic" tests="3">
<testcase classname="test_logic" name="cold_start_n6" time="0.5" />
<testcase classname="test_logic" name="cold_start_n7" time="0.5"><failure message="band 16, expected [17]" /></testcase>
<testcase classname="test_logic" name="registers" time="0.5"><skipped /></testcase>
</testsuite></testsuites>
"""


def test_outcomes_of_a_run(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert outcomes(path) == {"cold_start_n6": None, "cold_start_n7": "band 16, expected [17]", "registers": "skipped"}


def test_outcomes_fail_on_missing_or_garbled_results(tmp_path):
    with pytest.raises(ValueError):
        outcomes(tmp_path / "absent.xml")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(ValueError):
        outcomes(path)


def test_summary_counts_failed_skipped_and_missing_cases():
    expected = ["cold_start_n6", "cold_start_n7", "registers", "warm_start"]
    found = {"cold_start_n6": None, "cold_start_n7": "band", "registers": "skipped"}
    failures, listed, lines = summary(expected, found)
    assert (failures, listed) == (3, 0)
    assert lines[-1] == "case warm_start: did not run"
    assert summary(["a"], {"a": None, "b": None})[0] == 1


def test_summary_keeps_listed_misses_apart():
    expected = ["a", "b", "c"]
    found = {"a": "held", "b": None, "c": "band"}
    failures, listed, _ = summary(expected, found, {"a"})
    assert (failures, listed) == (1, 1)
    # a listed miss that passes, and one that names no case, must leave the list
    assert summary(expected, found, {"a", "b"})[:2] == (2, 1)
    assert summary(expected, found, {"a", "z"})[:2] == (2, 1)
    # a listed miss that did not run is still a failure
    assert summary(expected, {"b": None, "c": None}, {"a"})[:2] == (1, 0)


def test_listed_misses_read_from_the_pending_list():
    text = "# comment\nlogic-miss-a   its reason\nsiatick:spec:x  other reason\n\nlogic-miss-b reason\n"
    assert listed_misses(text) == {"a", "b"}


def test_case_names_from_the_module():
    source = "@cocotb.test()\nasync def first(dut):\n    pass\n\ndef helper():\n    pass\n\n@cocotb.test()\nasync def second(dut):\n"
    assert case_names(source) == ["first", "second"]
    assert len(case_names((ROOT / "tb" / "test_logic.py").read_text())) >= 16


def test_cold_start_verdict():
    locked = {"band": 12, "lock_us": 4.0748, "status": 1, "count": 129}
    assert verdict(locked, 5000) == (["band = 12", "lock_us = 4.0748"], 0)
    failed = {"band": 0, "lock_us": None, "status": 4, "count": 112}
    assert verdict(failed, 5000)[1] == 1 and verdict(failed, 5000)[0][0].startswith("cal_fail")
    assert verdict({"band": 12, "lock_us": None, "status": 8, "count": 0}, 5000)[1] == 1
    assert verdict(None, 5000)[1] == 1


# control timing and search starts

def test_controls_off_edge_names_only_core_controls_between_edges():
    changes = [(4000, "inject", 1), (4000, "r", 1), (5000, "cp_en", 0), (6000, "lock", 1), (8000, "band", 32)]
    assert controls_off_edge(changes, [4000, 8000]) == [(5000, "cp_en")]
    assert controls_off_edge(changes, [4000, 5000, 8000]) == []


def test_search_starts_at_the_first_trial_code():
    changes = [(10, "band", 32), (20, "band", 48), (30, "band", 0), (40, "r", 32), (50, "band", 32)]
    assert search_starts(changes) == [10, 50]


# lock rules

def test_declaring_blocks_at_both_bounds_in_either_order():
    quarter = [1] * 16 + [0] * 48
    half = [1] * 32 + [0] * 32
    over = [1] * 33 + [0] * 31
    for samples in (quarter + half + over, over + half + quarter):
        assert declaring_blocks(samples, 32) == 2
        assert declaring_blocks(samples, 16) == 1
    assert declaring_blocks(half + [0] * 63, 32) == 1, "a part block counted"


def test_loss_rule_known_answers():
    assert loss_rule_mean_cycles(1.0) == pytest.approx(32.0, abs=1e-9)
    assert loss_rule_mean_cycles(0.5) * 4e-9 == pytest.approx(3.8, rel=0.02)
    assert loss_rule_mean_cycles(0.4) * 4e-9 == pytest.approx(10739, rel=0.02)
    assert loss_rule_mean_cycles(0.25) * 4e-9 > 1000 * 86400


def test_loss_rule_refuses_a_rate_outside_zero_to_one():
    for rate in (0.0, -0.2, 1.5):
        with pytest.raises(ValueError):
            loss_rule_mean_cycles(rate)
    with pytest.raises(TypeError):
        loss_rule_mean_cycles("0.4")


# model tables

def copy_tree(tmp_path):
    for folder in ("spice", "model"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "siatick.limits.toml", tmp_path / "signoff")
    return tmp_path


def test_params_files_gives_three_current_tables(tmp_path):
    tree = copy_tree(tmp_path)
    assert {corner: path.name for corner, path in params_files(tree).items()} == \
        {"tt": "params_tt.toml", "ss": "params_ss.toml", "ff": "params_ff.toml"}


def test_params_files_refuses_a_changed_netlist(tmp_path):
    tree = copy_tree(tmp_path)
    netlist = tree / "spice" / "sia_cp.sp"
    netlist.write_text(netlist.read_text() + "* changed\n")
    with pytest.raises(StaleTable):
        params_files(tree)


def test_params_files_refuses_a_missing_table(tmp_path):
    tree = copy_tree(tmp_path)
    (tree / "model" / "params_ff.toml").unlink()
    with pytest.raises(ValueError):
        params_files(tree)
