import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import results_table  # noqa: E402


def test_margin_of_a_ceiling_takes_the_largest_figure():
    assert results_table.margin([20.0, 10.0, 24.0], None, 25.0) == "+4.0 %"
    assert results_table.margin([24.0, 10.0, 20.0], None, 25.0) == "+4.0 %"


def test_margin_of_a_floor_takes_the_smallest_figure():
    assert results_table.margin([9.0, 8.4, 12.0], 8.0, None) == "+5.0 %"
    assert results_table.margin([12.0, 8.4, 9.0], 8.0, None) == "+5.0 %"


def test_margin_outside_the_limit_is_negative():
    assert results_table.margin([30.0], None, 20.0) == "-50.0 %"
    assert results_table.margin([1.0, 3.0], None, 0.0) == "-3"


def test_margin_of_a_window_takes_the_nearer_end():
    assert results_table.margin([29.0], 16.0, 30.0) == "+3.3 %"
    assert results_table.margin([17.6], 16.0, 30.0) == "+10.0 %"


def test_margin_without_a_figure():
    assert results_table.margin([None, None], 8.0, None) is None


def test_command_names_the_corners_and_settings():
    assert results_table.command("loop", ["tt", "ss", "ff"], {}) == \
        "`signoff sim signoff/siatick.toml loop --corner tt,ss,ff --at ratio=8`"
    assert results_table.command("select_short", ["ss"], {"res_scale": 0.85}) == \
        "`signoff sim signoff/siatick.toml select_short --corner ss --at res_scale=0.85`"
    assert results_table.command("logic", ["tt"], {}) == "`signoff sim signoff/siatick.toml logic`"


def test_a_missing_build_folder_gives_no_figure(tmp_path):
    table = results_table.main(tmp_path, datasheet=True)
    assert "| range_low | <= 3 | GHz | - | - | - | - | no figure | not run |" in table
    with pytest.raises(FileNotFoundError):
        results_table.rows("signoff/missing.toml")
