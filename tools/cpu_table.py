#!/usr/bin/env python3
"""Per-bench, per-corner run times of a signoff run, as the Markdown table of doc/cpu.md.

Each bench run leaves command.log.cmd (written when it starts) and command.log (written to the
end) in build/signoff/NAME/spec/BENCH/CORNER/, or run.log.cmd and run.log for a bench that is a
plain deck; a planted fault's runs sit under faults/FAULT/.
The time of a run is the span between the two files' modification times. Every bench runs one
single-threaded simulator at a time, so its wall time is also its core time. The longest
simulation of a bench is the longest span from a deck (NAME.sp) to its log (NAME.log) in its
folder.

    python3 tools/cpu_table.py build/signoff/siatick > table.md
"""
import sys
from pathlib import Path


def runs(root):
    """(group, bench, corner, seconds) for every run folder under root."""
    found = []
    # a deck bench's run.log sits beside its run.sp; other run.logs are signoff's own runs
    decks = [cmd for cmd in Path(root).rglob("run.log.cmd") if cmd.with_name("run.sp").is_file()]
    starts = sorted(list(Path(root).rglob("command.log.cmd")) + decks)
    for cmd in starts:
        log = cmd.with_name(cmd.name[:-len(".cmd")])
        if not log.is_file():
            raise SystemExit(f"{cmd.parent}: the run left no {log.name}")
        seconds = log.stat().st_mtime - cmd.stat().st_mtime
        parts = cmd.parent.relative_to(root).parts
        group = "spec" if parts[0] == "spec" else "/".join(parts[:2])
        bench, corner = parts[-2], parts[-1]
        found.append((group, bench, corner, seconds, longest(cmd.parent)))
    if not found:
        raise SystemExit(f"no bench runs under {root}")
    return found


def longest(folder):
    """Longest span from a deck to its log under folder, in seconds (0 without any)."""
    spans = [log.stat().st_mtime - log.with_suffix(".sp").stat().st_mtime
             for log in Path(folder).rglob("*.log") if log.with_suffix(".sp").is_file()]
    return max(spans, default=0.0)


def table(found):
    lines = ["| Part | Bench | Corner | Minutes | Longest simulation |", "|---|---|---|---|---|"]
    for group, bench, corner, seconds, single in found:
        lines.append(f"| {group} | {bench} | {corner} | {seconds / 60:.1f} | {single / 60:.1f} |")
    total = sum(f[3] for f in found) / 60
    lines.append(f"| all | | | {total:.1f} | |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: cpu_table.py BUILD_FOLDER")
    print(table(runs(sys.argv[1])))
