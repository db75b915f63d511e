"""Mismatch netlists, worst seeds and the seed table."""

import numpy as np
import pytest

import loop
import mismatch
import mismatch_table
from spicekit import BenchError

NETLIST = """* two cells
.subckt sia_pfd a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=4 $ comment
N2 a b vdd vdd pmos_lvt l=20n
+ nfin=1
.ends sia_pfd
.subckt sia_cp a vdd vss
N1 a a vss vss nmos_lvt l=20n nfin=2
.ends sia_cp
"""


def shifts(text):
    return [float(word.split("=")[1]) for line in text.splitlines() for word in line.split()
            if word.startswith("delvtrand=")]


def test_netlist_draws_cell_by_cell_in_the_order_given():
    one = shifts(mismatch.netlist(NETLIST, 5, 0.015, ["sia_pfd", "sia_cp"]))
    rng = np.random.default_rng(5)
    expected = [rng.normal(0, 0.015 / 2), rng.normal(0, 0.015), rng.normal(0, 0.015 / np.sqrt(2))]
    assert one == pytest.approx(expected, rel=1e-5)
    # the other order draws sia_cp first, and its devices stay where they are in the file
    other = shifts(mismatch.netlist(NETLIST, 5, 0.015, ["sia_cp", "sia_pfd"]))
    rng = np.random.default_rng(5)
    first = rng.normal(0, 0.015 / np.sqrt(2))
    assert other == pytest.approx([rng.normal(0, 0.015 / 2), rng.normal(0, 0.015), first], rel=1e-5)


def test_netlist_leaves_other_cells_and_comments():
    text = mismatch.netlist(NETLIST, 1, 0.015, ["sia_cp"])
    assert len(shifts(text)) == 1
    assert "$ comment" in text
    assert shifts(mismatch.netlist(NETLIST, None, 0.015, ["sia_pfd"])) == [0.0, 0.0]


def test_netlist_missing_cell_or_twice_mismatched_fails():
    with pytest.raises(BenchError):
        mismatch.netlist(NETLIST, 1, 0.015, ["sia_mux"])
    with pytest.raises(BenchError):
        mismatch.netlist(NETLIST, 1, 0.015, [])
    once = mismatch.netlist(NETLIST, 1, 0.015, ["sia_cp"])
    with pytest.raises(BenchError):
        mismatch.netlist(once, 2, 0.015, ["sia_cp"])


def test_worst_seed_in_both_directions_and_orders():
    figures = {1: 0.5, 2: -1.5, 3: 2.0, 4: 0.1}
    assert mismatch.worst_seed(figures, 0.2, 1) == (3, pytest.approx(1.8))
    assert mismatch.worst_seed(figures, 0.2, -1) == (2, pytest.approx(-1.7))
    reordered = dict(reversed(list(figures.items())))
    assert mismatch.worst_seed(reordered, 0.2, 1) == (3, pytest.approx(1.8))
    assert mismatch.worst_seed(reordered, 0.2, -1) == (2, pytest.approx(-1.7))


def test_worst_seed_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError):
        mismatch.worst_seed({}, 0.0, 1)
    with pytest.raises(ValueError):
        mismatch.worst_seed({1: 0.3, 2: float("nan")}, 0.0, 1)
    with pytest.raises(ValueError):
        mismatch.worst_seed({1: 0.3}, 0.0, 0)


def write_log(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_corner_entry_follows_the_loop_error():
    mux = {"ref_fb_skew_signed_ps": 0.5, "skew_seed1_ps": 0.2, "skew_seed2_ps": 1.4, "skew_seed3_ps": -0.9}
    pfd = {"offset_matched_ps": -2.0, "offset_seed1_ps": -1.0, "offset_seed2_ps": -3.5, "offset_seed3_ps": -2.1}
    # a loop late by 2.5 ps: the skew that grows most and the offset that falls most
    entry = mismatch_table.corner_entry(mux, pfd, 3, 2.5)
    assert entry["direction"] == 1
    assert (entry["mux_seed"], entry["pfd_seed"]) == (2, 2)
    assert entry["mux_shift_ps"] == pytest.approx(0.9)
    assert entry["pfd_shift_ps"] == pytest.approx(1.5)
    assert entry["combined_shift_ps"] == pytest.approx(2.4)
    # an early loop picks the other ends
    early = mismatch_table.corner_entry(mux, pfd, 3, -2.5)
    assert early["direction"] == -1
    assert (early["mux_seed"], early["pfd_seed"]) == (3, 1)
    assert early["combined_shift_ps"] == pytest.approx(-1.4 - 1.0)
    with pytest.raises(ValueError):
        mismatch_table.corner_entry(mux, pfd, 3, 0.0)


def test_corner_entry_without_a_loop_takes_the_larger_combined_shift():
    mux = {"ref_fb_skew_signed_ps": 0.0, "skew_seed1_ps": 0.5, "skew_seed2_ps": -2.0}
    pfd = {"offset_matched_ps": 0.0, "offset_seed1_ps": 0.4, "offset_seed2_ps": -0.3}
    # late: 0.5 + 0.3 = 0.8 ps; early: -2.0 - 0.4 = -2.4 ps
    entry = mismatch_table.corner_entry(mux, pfd, 2)
    assert entry["direction"] == -1 and (entry["mux_seed"], entry["pfd_seed"]) == (2, 1)
    flipped = mismatch_table.corner_entry({k: -v for k, v in mux.items()}, {k: -v for k, v in pfd.items()}, 2)
    assert flipped["direction"] == 1 and (flipped["mux_seed"], flipped["pfd_seed"]) == (2, 1)


def test_corner_entry_missing_seed_fails():
    mux = {"ref_fb_skew_signed_ps": 0.5, "skew_seed1_ps": 0.2}
    pfd = {"offset_matched_ps": -2.0, "offset_seed1_ps": -1.0, "offset_seed2_ps": -3.5}
    with pytest.raises(ValueError):
        mismatch_table.corner_entry(mux, pfd, 2)
    with pytest.raises(ValueError):
        mismatch_table.corner_entry({"skew_seed1_ps": 0.2}, pfd, 1)


def test_figures_reads_numbers_and_refuses_garble(tmp_path):
    log = tmp_path / "command.log"
    write_log(log, ["# band 13", "skew_seed1_ps = 0.25", "skew_worst_seed = 1"])
    assert mismatch_table.figures(log) == {"skew_seed1_ps": 0.25, "skew_worst_seed": 1.0}
    write_log(log, ["skew_seed1_ps = nope"])
    with pytest.raises(ValueError):
        mismatch_table.figures(log)
    with pytest.raises(ValueError):
        mismatch_table.figures(tmp_path / "absent.log")


def test_table_round_trip_into_the_loop(tmp_path):
    entry = {"direction": 1, "mux_seed": 7, "mux_shift_ps": 0.3, "pfd_seed": 12, "pfd_shift_ps": 1.1,
             "combined_shift_ps": 1.4}
    path = tmp_path / "seeds.toml"
    path.write_text(mismatch_table.table({"tt": entry}, 20, "make mismatch"))
    assert loop.worst_seeds("tt", path) == (7, 12)
    assert loop.seed_entry("tt", path)["shift"] == pytest.approx(1.4e-12)
    with pytest.raises(BenchError):
        loop.worst_seeds("ss", path)
    with pytest.raises(BenchError):
        loop.worst_seeds("tt", tmp_path / "absent.toml")
    path.write_text("[tt]\nmux_seed = 7\n")
    with pytest.raises(BenchError):
        loop.worst_seeds("tt", path)


def test_with_mismatch_adds_the_shift_the_loop_error_way():
    late = {"direction": 1, "shift": 1.4e-12}
    assert loop.with_mismatch(2.0e-12, late) == pytest.approx(3.4e-12)
    early = {"direction": -1, "shift": -14.4e-12}
    assert loop.with_mismatch(-2.4e-12, early) == pytest.approx(-16.8e-12)
    # a table sought the other way is refused rather than let shrink the error
    with pytest.raises(BenchError):
        loop.with_mismatch(2.0e-12, early)
    with pytest.raises(BenchError):
        loop.with_mismatch(-2.0e-12, late)


def test_seed_entry_refuses_a_shift_against_its_direction(tmp_path):
    path = tmp_path / "seeds.toml"
    path.write_text("[tt]\nmux_seed = 7\npfd_seed = 12\ndirection = 1\ncombined_shift_ps = -1.5\n")
    with pytest.raises(BenchError):
        loop.seed_entry("tt", path)
    path.write_text("[tt]\nmux_seed = 7\npfd_seed = 12\ndirection = 1\ncombined_shift_ps = 1.5\n")
    assert loop.seed_entry("tt", path)["shift"] == pytest.approx(1.5e-12)
