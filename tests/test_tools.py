"""The generators of the README's results table and of doc/cpu.md, on a made-up run folder."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cpu_table  # noqa: E402
import results_table  # noqa: E402


def run(folder, name, text, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cmd").write_text("cd x && python3 bench/x.py\n")
    (folder / name).write_text(text)
    os.utime(folder / f"{name}.cmd", (start, start))
    os.utime(folder / name, (end, end))


def test_cpu_table_times_scripts_and_decks(tmp_path):
    run(tmp_path / "spec" / "loop" / "tt_ratio_8", "command.log", "lock_ns = 39.97\n", 1000, 1840)
    run(tmp_path / "spec" / "divider" / "ss", "run.log", "presc_error = 0.0003\n", 1000, 1240)
    (tmp_path / "spec" / "divider" / "ss" / "run.sp").write_text("* deck\n")
    # a fault's own signoff run is no simulation and is left out
    run(tmp_path / "faults" / "f", "run.log", "SIGNOFF FAIL\n", 1000, 2000)
    found = cpu_table.runs(tmp_path)
    assert [(b, c, round(s)) for _, b, c, s, _ in found] == [("divider", "ss", 240), ("loop", "tt_ratio_8", 840)]
    assert cpu_table.table(found).splitlines()[-1] == "| all | | | 18.0 | |"


def test_cpu_table_gives_the_longest_simulation_of_a_bench(tmp_path):
    folder = tmp_path / "spec" / "step" / "tt"
    run(folder, "command.log", "error_pct = 10\n", 1000, 2500)
    for name, start, end in (("probe1", 1100, 1160), ("step", 1200, 1800), ("dropout", 1800, 2450)):
        (folder / f"{name}.sp").write_text("* deck\n")
        (folder / f"{name}.log").write_text("done\n")
        os.utime(folder / f"{name}.sp", (start, start))
        os.utime(folder / f"{name}.log", (end, end))
    (found,) = cpu_table.runs(tmp_path)
    assert round(found[4]) == 650
    assert "| spec | step | tt | 25.0 | 10.8 |" in cpu_table.table([found])


def test_cpu_table_refuses_an_empty_folder(tmp_path):
    with pytest.raises(SystemExit):
        cpu_table.runs(tmp_path)


def test_results_table_reads_each_corner_from_its_log(tmp_path):
    run(tmp_path / "spec" / "loop" / "tt_ratio_8", "command.log", "lock_ns = 39.97\npower_mw = 0.306\n", 0, 1)
    run(tmp_path / "spec" / "loop" / "ss_ratio_8", "command.log", "start_error_ps = 57\n", 0, 1)
    run(tmp_path / "spec" / "loop" / "ff_ratio_8", "command.log", "lock_ns = 35.98\n", 0, 1)
    table = results_table.main(tmp_path)
    line = next(l for l in table.splitlines() if l.startswith("| lock_transistors |"))
    assert "| 39.97 | - | 35.98 | met where printed, no figure at ss | loop | schematic |" in line
    power = next(l for l in table.splitlines() if l.startswith("| power |"))
    assert "| 0.306 | n/a | n/a | met | loop | schematic |" in power
    jitter = next(l for l in table.splitlines() if l.startswith("| supply_jitter |"))
    assert "no figure" in jitter and "not run" in jitter
