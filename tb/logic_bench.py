#!/usr/bin/env python3
"""Logic bench: the cases of tb/test_logic.py around the typical corner's loop model."""
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402

CASES = Path(__file__).resolve().parent / "test_logic.py"


def case_names(source):
    """Every cocotb test the module defines, in order."""
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)\(", source, re.M)


def summary(expected, found):
    """(failures, lines): a case that failed, was skipped or never ran is a failure."""
    lines, failures = [], 0
    for name in expected:
        if name not in found:
            failures += 1
            lines.append(f"case {name}: did not run")
        elif found[name] is not None:
            failures += 1
            lines.append(f"case {name}: FAILED, {found[name]}")
        else:
            lines.append(f"case {name}: passed")
    extra = sorted(set(found) - set(expected))
    failures += len(extra)
    lines += [f"case {name}: not a known case" for name in extra]
    return failures, lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or simulate.ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    figures = folder / "figures.jsonl"
    figures.unlink(missing_ok=True)
    expected = case_names(CASES.read_text())
    if not expected:
        sys.exit("no cases found in tb/test_logic.py")
    params = simulate.params_file()
    results = simulate.run("test_logic", folder, {"LOGIC_PARAMS": str(params), "LOGIC_FIGURES": str(figures)})
    failures, lines = summary(expected, simulate.outcomes(results))

    print(f"model parameters: {params.relative_to(simulate.ROOT)}")
    for line in lines:
        print(line)
    if figures.exists():
        for line in figures.read_text().splitlines():
            entry = json.loads(line)
            print(f"  {entry.pop('case')}: " + ", ".join(f"{name} {value}" for name, value in entry.items()))
    print(f"cases = {len(expected)}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
