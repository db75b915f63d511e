#!/usr/bin/env python3
"""Logic bench: the cases of tb/test_logic.py around the loop model at tt, ss and ff."""
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402

CASES = Path(__file__).resolve().parent / "test_logic.py"
PENDING = simulate.ROOT / "signoff" / "pending"
MISS_KEY = "logic-miss-"


def case_names(source):
    """Every cocotb test the module defines, in order."""
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)\(", source, re.M)


def listed_misses(text):
    """Cases that signoff/pending lists as known misses, under keys logic-miss-CASE."""
    return {line.split()[0][len(MISS_KEY):] for line in text.splitlines()
            if line.strip() and not line.startswith("#") and line.split()[0].startswith(MISS_KEY)}


def summary(expected, found, misses=frozenset()):
    """(failures, listed, lines): a case that failed, was skipped or never ran is a failure,
    unless signoff/pending lists it as a miss; a listed miss that passes, or that names no case,
    is a failure too, because its row must then leave the list."""
    lines, failures, listed = [], 0, 0
    for name in expected:
        if name not in found:
            failures += 1
            lines.append(f"case {name}: did not run")
        elif found[name] is not None and name in misses:
            listed += 1
            lines.append(f"case {name}: FAILED (a listed miss in signoff/pending), {found[name]}")
        elif found[name] is not None:
            failures += 1
            lines.append(f"case {name}: FAILED, {found[name]}")
        elif name in misses:
            failures += 1
            lines.append(f"case {name}: passed, but signoff/pending still lists it as a miss")
        else:
            lines.append(f"case {name}: passed")
    extra = sorted(set(found) - set(expected))
    failures += len(extra)
    lines += [f"case {name}: not a known case" for name in extra]
    stale = sorted(set(misses) - set(expected))
    failures += len(stale)
    lines += [f"signoff/pending lists {MISS_KEY}{name}, which is no case" for name in stale]
    return failures, listed, lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or simulate.ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    figures = folder / "figures.jsonl"
    figures.unlink(missing_ok=True)
    expected = case_names(CASES.read_text())
    if not expected:
        sys.exit("no cases found in tb/test_logic.py")
    try:
        tables = simulate.params_files()
    except (OSError, ValueError) as error:
        sys.exit(f"model tables: {error}")
    results = simulate.run("test_logic", folder, {"LOGIC_MODEL": str(simulate.ROOT / "model"),
                                                  "LOGIC_FIGURES": str(figures)})
    misses = listed_misses(PENDING.read_text())
    failures, listed, lines = summary(expected, simulate.outcomes(results), misses)

    for path in tables.values():
        print(f"model parameters: {path.relative_to(simulate.ROOT)}")
    for line in lines:
        print(line)
    if figures.exists():
        for line in figures.read_text().splitlines():
            entry = json.loads(line)
            print(f"  {entry.pop('case')}: " + ", ".join(f"{name} {value}" for name, value in entry.items()))
    print(f"cases = {len(expected)}")
    print(f"listed_misses = {listed}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
