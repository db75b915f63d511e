"""Lint and synthesis checks of the control logic."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sia_ctrl.sv"

LATCHED = """module latched (input logic en, input logic d, output logic q);
  always_comb if (en) q = d;
endmodule
"""

UNUSED = """module unused_input (input logic a, input logic b, output logic y);
  assign y = a;
endmodule
"""


def verilator_lint(path, *options):
    return subprocess.run(["verilator", "--lint-only", "-Wall", *options, str(path)],
                          capture_output=True, text=True)


def yosys_synth(path, top):
    """Cell counts after a generic synthesis, and whether Yosys' check found a problem.

    read_slang turns an incomplete always_comb into a logic loop rather than a latch cell, so a
    latch shows up either way: as a latch cell or as a loop that check reports.
    """
    script = f"read_slang {path}; synth -top {top}; stat; check"
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    report = done.stdout.split("Printing statistics")[-1]
    cells = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(\$\S+)\s*$", report, re.M)}
    problems = re.findall(r"Found and reported (\d+) problems", report)
    assert cells and problems, "no cell counts or check result in the Yosys report"
    return cells, int(problems[-1])


def test_lint_clean():
    done = verilator_lint(RTL)
    assert done.returncode == 0, done.stderr


def test_lint_clean_with_short_bias_wait():
    done = verilator_lint(RTL, "-GBIAS_WAIT=2")
    assert done.returncode == 0, done.stderr


def test_lint_clean_with_short_lock_block():
    done = verilator_lint(RTL, "-GLOCK_BLOCK=8")
    assert done.returncode == 0, done.stderr


def test_loop_bench_wrapper_lint_clean():
    wrapper = ROOT / "bench" / "sia_ctrl_loop.v"
    done = verilator_lint(wrapper, "--top-module", "sia_ctrl_loop", str(RTL))
    assert done.returncode == 0, done.stderr


def test_lint_catches_an_unused_input(tmp_path):
    path = tmp_path / "unused_input.sv"
    path.write_text(UNUSED)
    done = verilator_lint(path)
    assert done.returncode != 0 and "UNUSEDSIGNAL" in done.stderr


def test_synthesis_has_flops_and_no_latch():
    cells, problems = yosys_synth(RTL, "sia_ctrl")
    assert not [name for name in cells if "LATCH" in name.upper()], cells
    assert problems == 0
    flops = sum(count for name, count in cells.items() if "DFF" in name.upper())
    assert flops >= 90, cells


def test_synthesis_check_sees_a_latch(tmp_path):
    path = tmp_path / "latched.sv"
    path.write_text(LATCHED)
    cells, problems = yosys_synth(path, "latched")
    assert problems > 0 or [name for name in cells if "LATCH" in name.upper()], cells
