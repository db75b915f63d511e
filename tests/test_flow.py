"""The flow driver's reading of the router's metrics and of the slack of each corner."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402


def report(path, sections):
    lines = []
    for (corner, check), groups in sections:
        lines += [f"corner {corner} {check}", "Group                                   Slack",
                  "---------------------------------------------"]
        lines += [f"{name:<20}{value:>25.3f}" for name, value in groups.items()]
        lines.append("")
    path.write_text("\n".join(lines))
    return path


def sections(slow_setup, fast_setup, slow_hold, fast_hold):
    return [(("slow", "setup"), {"clk": 900.0, "cnt_clk": slow_setup}),
            (("slow", "hold"), {"clk": slow_hold, "cnt_clk": 80.0}),
            (("fast", "setup"), {"clk": fast_setup, "cnt_clk": 1500.0}),
            (("fast", "hold"), {"clk": 70.0, "cnt_clk": fast_hold})]


def test_known_report():
    slacks = flow.corner_slacks(CASES / "corner_slack.rpt")
    assert slacks[("slow", "setup")] == pytest.approx(1511.906)
    assert slacks[("fast", "hold")] == pytest.approx(24.734)
    assert flow.worst_ns(slacks, "setup") == pytest.approx(1.511906)
    assert flow.worst_ns(slacks, "hold") == pytest.approx(0.024734)


def test_negative_slack_reads_negative():
    slacks = flow.corner_slacks(CASES / "corner_slack_negative.rpt")
    assert flow.worst_ns(slacks, "setup") == pytest.approx(-0.2125)
    assert flow.worst_ns(slacks, "hold") == pytest.approx(-0.0075)


@pytest.mark.parametrize("reverse", [False, True])
def test_worse_corner_taken_either_way(tmp_path, reverse):
    slow_worse = sections(slow_setup=300.0, fast_setup=600.0, slow_hold=5.0, fast_hold=40.0)
    fast_worse = sections(slow_setup=600.0, fast_setup=300.0, slow_hold=40.0, fast_hold=5.0)
    for case in (slow_worse, fast_worse):
        case = case[::-1] if reverse else case
        slacks = flow.corner_slacks(report(tmp_path / "slack.rpt", case))
        assert flow.worst_ns(slacks, "setup") == pytest.approx(0.3)
        assert flow.worst_ns(slacks, "hold") == pytest.approx(0.005)


def test_route_count():
    assert flow.route_violations(CASES / "route.json") == 3


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(tmp_path / "none.rpt")
    with pytest.raises(flow.ReportError):
        flow.route_violations(tmp_path / "none.json")


def test_missing_corner_fails(tmp_path):
    only_slow = [s for s in sections(300.0, 600.0, 5.0, 40.0) if s[0][0] == "slow"]
    with pytest.raises(flow.ReportError, match="fast"):
        flow.corner_slacks(report(tmp_path / "slack.rpt", only_slow))


def test_garbled_reports_fail(tmp_path):
    with pytest.raises(flow.ReportError, match="no group slack"):
        flow.corner_slacks(CASES / "corner_slack_garbled.rpt")
    (tmp_path / "cut.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.ReportError):
        flow.route_violations(tmp_path / "cut.json")
    (tmp_path / "text.json").write_text('{"detailedroute__route__drc_errors": "none"}')
    with pytest.raises(flow.ReportError, match="no DRC count"):
        flow.route_violations(tmp_path / "text.json")


def run_folder(path):
    (path / "logs" / flow.DESIGN).mkdir(parents=True)
    (path / "reports" / flow.DESIGN).mkdir(parents=True)
    shutil.copy(CASES / "route.json", path / "logs" / flow.DESIGN / "5_2_route.json")
    shutil.copy(CASES / "report.json", path / "logs" / flow.DESIGN / "6_report.json")
    shutil.copy(CASES / "corner_slack_negative.rpt", path / "reports" / flow.DESIGN / "6_corner_slack.rpt")
    return path


def test_figures_of_a_run(tmp_path):
    run = run_folder(tmp_path)
    assert flow.figures(run) == ["route_violations = 3", "setup_slack_ns = -0.2125", "hold_slack_ns = -0.0075"]


def test_corner_report_must_agree_with_the_flow(tmp_path):
    run = run_folder(tmp_path)
    metrics = run / "logs" / flow.DESIGN / "6_report.json"
    metrics.write_text('{"finish__timing__setup__ws": -212.5, "finish__timing__hold__ws": 7.5}')
    with pytest.raises(flow.ReportError, match="hold"):
        flow.figures(run)
    metrics.write_text('{"finish__timing__setup__ws": -212.5}')
    with pytest.raises(flow.ReportError, match="no worst hold"):
        flow.figures(run)


def test_run_without_reports_prints_no_figure(tmp_path, capsys):
    run = ROOT / "build" / "flow" / "test-empty"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    try:
        assert flow.main(["--run", str(run), "--reports-only"]) == 1
    finally:
        shutil.rmtree(run)
    assert capsys.readouterr().out == ""
