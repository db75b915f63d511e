#!/usr/bin/env python3
"""sia_ctrl through the stock ORFS flow, then its routing violations and worst slack.

    python3 flow/run.py [--run build/flow/sia_ctrl] [--reports-only]
"""
import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DESIGN = "asap7/sia_ctrl/base"
AGREEMENT_PS = 0.5


class ReportError(Exception):
    pass


def read_metrics(path):
    """The flow's metrics file of one step, as parsed JSON."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}")


def route_violations(path):
    """Detailed routing's DRC count from the flow's metrics of that step."""
    path = Path(path)
    metrics = read_metrics(path)
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: no DRC count (detailedroute__route__drc_errors is {value!r})")
    return value


def corner_slacks(path):
    """{(corner, check): worst slack in ps} from the report that flow/corner_slack.tcl writes."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    slacks = {}
    section = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] == "Group" or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in CHECKS:
                raise ReportError(f"{path}:{number}: no corner and check in {line!r}")
            section = (words[1], words[2])
            if section in slacks:
                raise ReportError(f"{path}:{number}: {section[0]} {section[1]} given twice")
            slacks[section] = []
            continue
        try:
            value = float(words[-1]) if len(words) == 2 and section else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: no group slack in {line!r}")
        slacks[section].append(value)

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slacks.get((corner, check))
            if not values:
                raise ReportError(f"{path}: no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(values)
    return worst


def flow_worst(path):
    """{check: worst slack in ps} over both corners from the flow's final metrics."""
    path = Path(path)
    metrics = read_metrics(path)
    worst = {}
    for check in CHECKS:
        value = metrics.get(f"finish__timing__{check}__ws") if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: no worst {check} slack (finish__timing__{check}__ws is {value!r})")
        worst[check] = float(value)
    return worst


def worst_ns(slacks, check):
    """The worse corner's slack, ps to ns."""
    return min(slacks[(corner, check)] for corner in CORNERS) / 1000.0


def figures(run):
    run = Path(run)
    violations = route_violations(run / "logs" / DESIGN / "5_2_route.json")
    slacks = corner_slacks(run / "reports" / DESIGN / "6_corner_slack.rpt")

    # Our corner report must agree with the flow's own worst slack, or one of them read the wrong design.
    for check, value in flow_worst(run / "logs" / DESIGN / "6_report.json").items():
        ours = worst_ns(slacks, check) * 1000.0
        if abs(ours - value) > AGREEMENT_PS:
            raise ReportError(f"worst {check} slack {ours:.3f} ps by corner against {value:.3f} ps in the flow's metrics")
    return [f"route_violations = {violations}",
            f"setup_slack_ns = {worst_ns(slacks, 'setup'):.4f}",
            f"hold_slack_ns = {worst_ns(slacks, 'hold'):.4f}"]


def run_flow(run):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the stock flow's Makefile")

    # A stale report must never be read as this run's, so the folder starts empty.
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)

    # Yosys's abc hangs with a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", "NUM_CORES=1"]
    with open(run / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=run, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (run / "flow.log").read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"the flow stopped with exit code {done.returncode} (log in {run / 'flow.log'})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "flow" / "sia_ctrl")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)

    run = args.run.resolve()
    if ROOT / "build" not in run.parents:
        print(f"error: the run folder must lie under {ROOT / 'build'}", file=sys.stderr)
        return 1
    try:
        if not args.reports_only:
            run_flow(run)
        lines = figures(run)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
