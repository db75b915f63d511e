"""Kit driver cells for the benches."""

import re

import pytest

import spicekit


def test_kit_cells_get_junction_areas_from_their_fin_count(tmp_path):
    text = spicekit.kit_schematics(["BUFx2_ASAP7_75t_L"], tmp_path / "kit.sp").read_text()
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 4
    for line in devices:
        n = re.search(r"\bnfin=(\d+)", line).group(1)
        assert f"asej={{jarea({n})}} adej={{jarea({n})}} psej={{jperim({n})}} pdej={{jperim({n})}}" in line
    assert "nfin=6 asej={jarea(6)}" in text and "nfin=2 asej={jarea(2)}" in text


def test_unknown_kit_cell_fails(tmp_path):
    with pytest.raises(spicekit.BenchError):
        spicekit.kit_schematics(["NOCELLx1_nokit"], tmp_path / "kit.sp")
