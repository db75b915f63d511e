"""The crossings table on made-up bench logs."""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402
import wireload  # noqa: E402


def bench_run(folder, text, point="ff_temp_125.0_vdd_0.665"):
    log = folder / "spec" / "select_short" / point / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    (folder / "stamp.json").write_text(json.dumps({"command": "signoff sim", "commit": "abc", "seconds": 60, "exit": 0}))


def test_two_settings_take_two_at_options():
    words = crossings.command("select_short", "hot_fast")
    assert words[words.index("--corner") + 1] == "ff"
    assert [words[i + 1] for i, w in enumerate(words) if w == "--at"] == ["temp=125", "vdd=0.665"]
    assert words[words.index("-j") + 1] == "1"


def test_the_timer_alone_runs_where_both_crossings_meet():
    assert [c[0] for c in crossings.crossings_of("line")] == \
        ["cold_slow", "hot_fast", "passives_low_slow", "passives_high_fast"]
    assert len(crossings.crossings_of("select_short")) == 6


def test_figures_and_verdicts_from_a_log(tmp_path):
    bench_run(tmp_path / "a", "# comment = 3\nfirst_error_ps = 11.26\ncount_errors = 0\nfallback_ns = 2.336\n")
    values, stamp = crossings.figures(tmp_path / "a")
    assert values == {"first_error_ps": 11.26, "count_errors": 0.0, "fallback_ns": 2.336}
    assert stamp["commit"] == "abc"
    window = crossings.EXTRA["select_short"][0]
    assert crossings.verdict(window, 2.336) == "missed"
    assert crossings.verdict(window, 1.094) == "missed"
    assert crossings.verdict(window, 1.8) == "met"
    assert crossings.verdict(window, None) == "no figure"
    assert crossings.verdict(window, float("nan")) == "no figure"


def test_a_run_never_made_and_a_silent_run_are_no_pass(tmp_path):
    assert crossings.figures(tmp_path / "none") == (None, None)
    bench_run(tmp_path / "b", "error: the start has no clean comparison\n")
    values, _ = crossings.figures(tmp_path / "b")
    row = wireload.Row("first_pump_error", "select_short.first_error_ps", max=100.0, unit="ps")
    lines = crossings.block_table([row], {"hot_fast": values})
    assert lines[-1].startswith("| first_pump_error | <= 100 | ps | not run | no figure | not run |")


def test_a_block_table_shows_each_figure_with_its_verdict():
    rows = [wireload.Row("skew", "mux.skew_ps", max=2.0, unit="ps"),
            wireload.Row("level", "mux.level", min=0.9, unit="of vdd")]
    results = {"cold_slow": {"skew_ps": 9.4, "level": 1.01}, "hot_fast": {"skew_ps": 1.5, "level": 0.85}}
    lines = crossings.block_table(rows, results, crossings.crossings_of("mux"))
    assert lines[2] == "| skew | <= 2 | ps | 9.4 missed | 1.5 met | not run | not run |"
    assert lines[3] == "| level | >= 0.9 | of vdd | 1.01 met | 0.85 missed | not run | not run |"
