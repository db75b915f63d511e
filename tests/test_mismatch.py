"""Mismatch netlists, worst seeds and the seed table."""

import shutil
from pathlib import Path

import numpy as np
import pytest

import loop
import mismatch
import mismatch_table
from model import sources
from spicekit import BenchError

ROOT = Path(__file__).resolve().parent.parent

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
    assert (entry["other_mux_seed"], entry["other_pfd_seed"]) == (3, 1)
    assert entry["other_combined_shift_ps"] == pytest.approx(-2.4)
    # an early loop picks the other ends
    early = mismatch_table.corner_entry(mux, pfd, 3, -2.5)
    assert early["direction"] == -1
    assert (early["mux_seed"], early["pfd_seed"]) == (3, 1)
    assert early["combined_shift_ps"] == pytest.approx(-1.4 - 1.0)
    assert (early["other_mux_seed"], early["other_pfd_seed"]) == (2, 2)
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


@pytest.fixture
def tree(tmp_path):
    """A copy of the netlists and corners that a table's digest is made from."""
    root = tmp_path / "tree"
    shutil.copytree(ROOT / "spice", root / "spice")
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "siatick.limits.toml", root / "signoff")
    return root


ENTRY = {"direction": 1, "mux_seed": 7, "mux_shift_ps": 0.3, "pfd_seed": 12, "pfd_shift_ps": 1.1,
         "combined_shift_ps": 1.4, "other_mux_seed": 3, "other_pfd_seed": 5, "other_combined_shift_ps": -2.0}


def table_of(tree, entries, seeds=20):
    return mismatch_table.table(entries, seeds, "make mismatch", mismatch_table.sources_digest(seeds, tree))


def test_table_round_trip_into_the_loop(tmp_path, tree):
    path = tmp_path / "seeds.toml"
    path.write_text(table_of(tree, {"tt": ENTRY}))
    assert loop.worst_seeds("tt", path, tree) == (7, 12)
    assert loop.seed_entry("tt", path, tree)["shift"] == pytest.approx(1.4e-12)
    with pytest.raises(BenchError, match="no seeds for ss"):
        loop.worst_seeds("ss", path, tree)
    with pytest.raises(BenchError, match="missing"):
        loop.worst_seeds("tt", tmp_path / "absent.toml", tree)
    text = path.read_text()
    path.write_text(text[:text.index("[tt]")] + "[tt]\nmux_seed = 7\n")
    with pytest.raises(BenchError, match="pfd_seed"):
        loop.worst_seeds("tt", path, tree)
    no_other = {key: value for key, value in ENTRY.items() if key != "other_pfd_seed"}
    path.write_text(table_of(tree, {"tt": no_other}))
    with pytest.raises(BenchError, match="other_pfd_seed"):
        loop.seed_entry("tt", path, tree)


def test_table_records_its_sources_among_the_first_comments(tree):
    text = table_of(tree, {"tt": ENTRY})
    head = [line for line in text.splitlines()[:8] if line.startswith("#")]
    assert sources.line(mismatch_table.sources_digest(20, tree)) in head
    assert mismatch_table.sources_digest(20, tree) != mismatch_table.sources_digest(10, tree)


def test_loop_refuses_a_table_from_other_netlists(tmp_path, tree):
    path = tmp_path / "seeds.toml"
    path.write_text(table_of(tree, {"tt": ENTRY}))
    assert loop.worst_seeds("tt", path, tree) == (7, 12)
    deck = tree / "spice" / "sia_pfd.sp"
    deck.write_text(deck.read_text().replace("nfin=5", "nfin=6", 1))
    with pytest.raises(BenchError, match="regenerate it with make mismatch"):
        loop.seed_entry("tt", path, tree)
    # a table of another seed count, or with no digest, is refused as well
    path.write_text(table_of(tree, {"tt": ENTRY}, seeds=10))
    with pytest.raises(BenchError, match="make mismatch"):
        loop.seed_entry("tt", path, tree)
    path.write_text("[tt]\nmux_seed = 7\npfd_seed = 12\ndirection = 1\ncombined_shift_ps = 1.4\n")
    with pytest.raises(BenchError, match="no digest"):
        loop.seed_entry("tt", path, tree)


def test_seed_shift_adds_skew_and_minus_offset():
    skews = {None: 0.5e-12, 3: 1.7e-12, 4: -0.1e-12}
    offsets = {None: -4.0, 9: -6.5, 2: -1.0}
    mux_shift, pfd_shift = loop.seed_shift(skews, offsets, 3, 9)
    assert mux_shift == pytest.approx(1.2e-12)
    assert pfd_shift == pytest.approx(2.5e-12)
    mux_shift, pfd_shift = loop.seed_shift(skews, offsets, 4, 2)
    assert mux_shift == pytest.approx(-0.6e-12)
    assert pfd_shift == pytest.approx(-3.0e-12)


def test_seed_shift_missing_or_garbled_fails():
    skews = {None: 0.5e-12, 3: 1.7e-12}
    offsets = {None: -4.0, 9: -6.5}
    with pytest.raises(BenchError, match="seed 4"):
        loop.seed_shift(skews, offsets, 4, 9)
    with pytest.raises(BenchError, match="matched"):
        loop.seed_shift({3: 1.7e-12}, offsets, 3, 9)
    with pytest.raises(BenchError, match="not a number"):
        loop.seed_shift(skews, {None: -4.0, 9: float("nan")}, 3, 9)


def test_with_mismatch_takes_the_pair_that_ends_furthest_out():
    # the matched error's own way
    assert loop.with_mismatch(-2.4e-12, [-5.6e-12, 4.0e-12]) == pytest.approx(-8.0e-12)
    # a small matched error ends further out the other way, in either order of the pairs
    assert loop.with_mismatch(-0.5e-12, [-5.6e-12, 9.1e-12]) == pytest.approx(8.6e-12)
    assert loop.with_mismatch(-0.5e-12, [9.1e-12, -5.6e-12]) == pytest.approx(8.6e-12)
    with pytest.raises(BenchError):
        loop.with_mismatch(-0.5e-12, [])
    with pytest.raises(BenchError):
        loop.with_mismatch(-0.5e-12, [1e-12, float("nan")])


def test_seed_entry_refuses_a_shift_against_its_direction(tmp_path, tree):
    path = tmp_path / "seeds.toml"
    path.write_text(table_of(tree, {"tt": {**ENTRY, "combined_shift_ps": -1.5}}))
    with pytest.raises(BenchError, match="combined_shift_ps"):
        loop.seed_entry("tt", path, tree)
    path.write_text(table_of(tree, {"tt": {**ENTRY, "combined_shift_ps": 1.5}}))
    assert loop.seed_entry("tt", path, tree)["shift"] == pytest.approx(1.5e-12)
