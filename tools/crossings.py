#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the corner ranges, and the table of doc/crossings.md.

    python3 tools/crossings.py [--blocks line,mux] [--crossings cold_slow] [--table-only] [--keep divider]
"""
import argparse
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wireload  # noqa: E402

ROOT = wireload.ROOT
CONFIG = "signoff/siatick.toml"
OUT = Path("build/signoff/crossings")
DOC = Path("doc/crossings.md")

# name, words, corner, settings that replace the corner's own
CROSSINGS = [
    ("cold_slow", "ss devices, -40 C", "ss", {"temp": -40}),
    ("hot_fast", "ff devices, 125 C, 0.665 V", "ff", {"temp": 125, "vdd": 0.665}),
    ("passives_low_slow", "ss devices, R and C x0.85", "ss", {"res_scale": 0.85, "cap_scale": 0.85}),
    ("passives_high_fast", "ff devices, R and C x1.15", "ff", {"res_scale": 1.15, "cap_scale": 1.15}),
    ("cold_slow_passives_low", "ss devices, -40 C, R and C x0.85", "ss",
     {"temp": -40, "res_scale": 0.85, "cap_scale": 0.85}),
    ("hot_fast_passives_high", "ff devices, 125 C, 0.665 V, R and C x1.15", "ff",
     {"temp": 125, "vdd": 0.665, "res_scale": 1.15, "cap_scale": 1.15}),
]
# The two last put both crossings together, where a resistor timed against a device reaches its
# extremes; only the select counter's timer is run there.
ONLY = {"cold_slow_passives_low": ("select_short",), "hot_fast_passives_high": ("select_short",)}


def crossings_of(bench):
    return [c for c in CROSSINGS if bench in ONLY.get(c[0], (bench,))]

# block, its shortest bench, and the bench whose rows judge it
BLOCKS = [
    ("line", "line", "line"),
    ("mux", "mux", "mux"),
    ("select counter", "select_short", "select"),
    ("detector and pump", "pfd", "pfd"),
    ("divider", "divider", "divider"),
    ("buffer", "buffer", "buffer"),
    ("supply ripple", "ripple", "ripple"),
]

# Figures that no row holds but that a crossing must keep: the fallback window in which one
# missing reference edge recovers (One missing reference edge, Fix).
EXTRA = {"select_short": [wireload.Row("fallback_window", "select_short.fallback_ns", 1.22, 2.1, "ns")]}

# Rows of the judging bench that the shortest case does not measure, with the reason
UNMEASURED = {"select_short": (("lost_reference", "detuned_starts"),
                               "The shortest case runs one start on time and one fallback window, so the select "
                               "bench's lost_reference and detuned_starts rows are not measured here.")}

NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M | re.I)


KEPT = ("This table is carried over from an earlier version of this document, and Runs gives the commit "
        "of each of its runs.")


def folder(bench, crossing):
    return OUT / f"{bench}_{crossing}"


def command(bench, crossing):
    name, _, corner, settings = next(c for c in CROSSINGS if c[0] == crossing)
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder(bench, crossing))]
    for key, value in settings.items():
        words += ["--at", f"{key}={value:g}"]
    return words


def run(bench, crossing):
    """One bench at one crossing; its stamp records the commit, the command and the wall time."""
    words = command(bench, crossing)
    started, tree = time.time(), wireload.commit()
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    stamp = {"command": " ".join(words), "commit": tree, "seconds": round(time.time() - started, 1),
             "exit": done.returncode, "summary": [line for line in done.stdout.splitlines() if line.startswith(bench + " ")]}
    (ROOT / folder(bench, crossing)).mkdir(parents=True, exist_ok=True)
    (ROOT / folder(bench, crossing) / "stdout.txt").write_text(done.stdout + done.stderr)
    (ROOT / folder(bench, crossing) / "stamp.json").write_text(json.dumps(stamp, indent=1) + "\n")
    print(f"{bench} at {crossing}: {stamp['seconds'] / 60:.1f} min, exit {done.returncode}", flush=True)
    return stamp


def figures(path):
    """{name: value} from the bench's log in one run folder, and the stamp; None when it never ran."""
    stamp_file = Path(path) / "stamp.json"
    if not stamp_file.is_file():
        return None, None
    stamp = json.loads(stamp_file.read_text())
    values = {}
    for log in sorted(Path(path).glob("spec/*/*/*.log")):
        if log.name in ("command.log", "run.log"):
            for name, value in NUMBER.findall(log.read_text(errors="replace")):
                values[name.lower()] = float(value)
    return values, stamp


def refusal(path, exit):
    """signoff's own words where it refused to run a bench, or the bench's where it failed."""
    text = (Path(path) / "stdout.txt").read_text() if (Path(path) / "stdout.txt").is_file() else ""
    lines = text.splitlines()
    refused = [line.split(":", 1)[1].strip() for line in lines if line.startswith("SIGNOFF ERROR")]
    failed = [line.split("error: ", 1)[1].split("; see ", 1)[0].strip() for line in lines
              if " exited with " in line and "error: " in line]
    if exit > 1:
        found = refused or ["no reason printed"]
    else:
        found = failed if exit == 1 else []
    return found[0].replace("|", "/") if found else ""


def verdict(row, value):
    if value is None or math.isnan(value):
        return "no figure"
    margin = wireload.margin(row, value)
    return "met" if margin >= 0 else "missed"


def block_table(rows, results, crossings=CROSSINGS):
    """One block's lines: each row's figure and verdict at every crossing."""
    lines = ["| Row | Limit | Unit | " + " | ".join(words for _, words, _, _ in crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    for row in rows:
        cells = []
        for crossing, *_ in crossings:
            values = results.get(crossing)
            if values is None:
                cells.append("not run")
                continue
            value = values.get(row.figure.split(".", 1)[1].lower())
            state = verdict(row, value)
            if values.get("refused"):
                state = "refused by signoff"
            cells.append(state if value is None or math.isnan(value) else f"{value:.4g} {state}")
        name = row.name + " (stretch)" * row.stretch
        lines.append(f"| {name} | {row.limit_text()} | {row.unit} | " + " | ".join(cells) + " |")
    return lines


def block_of(bench):
    return next(block for block, name, _ in BLOCKS if name == bench)


def kept_tables(text, benches):
    """{bench: (section lines, run lines)} from the generated section of an earlier document."""
    lines = text.split(wireload.END, 1)[0].splitlines()
    headings = [i for i, line in enumerate(lines) if line.startswith("## ")] + [len(lines)]
    sections = {lines[start][3:].strip(): lines[start:end] for start, end in zip(headings, headings[1:])}
    kept = {}
    for bench in benches:
        block = block_of(bench)
        section = sections.get(block.capitalize())
        runs = [line for line in sections.get("Runs", ()) if line.startswith(f"| {block} |")]
        if not section or not any(line.startswith("| ") for line in section) or not runs:
            raise SystemExit(f"the earlier document has no table or no runs of the {block} to keep")
        while section[-1] == "":
            section = section[:-1]
        if KEPT not in section:
            section = section[:1] + ["", KEPT] + section[1:]
        kept[bench] = (section + [""], runs)
    return kept


def lost_runs(text, covered, out=OUT):
    """Benches that the earlier document has runs of, and that neither a run folder nor covered supplies."""
    runs = text.split(wireload.END, 1)[0].split("\n## Runs", 1)[-1] if "\n## Runs" in text else ""
    return [bench for block, bench, _ in BLOCKS if bench not in covered and f"\n| {block} |" in runs
            and not any((ROOT / out / f"{bench}_{crossing}" / "stamp.json").is_file() for crossing, *_ in crossings_of(bench))]


def document(config=CONFIG, out=OUT, kept=None):
    rows, kept = wireload.rows(config), kept or {}
    text = ["# Crossings of the corner ranges", "",
            "The corners that CI signs off pair slow devices with a hot, low supply and large R and C, and fast "
            "devices with a cold, high supply and small R and C. Every other pairing that the specification's "
            "ranges allow lies between them for most circuits, but not for all: a timer made of a resistor and a "
            "gate, or a bias that trades a device against a resistor, can reach its extreme at a crossing. Each "
            "block's shortest bench is therefore run once at four crossings, outside CI.", "",
            "| Crossing | Devices | Supply | Temperature | R and C |", "|---|---|---|---|---|"]
    corners = {c["name"]: c for c in wireload.corners(config)}
    for name, words, corner, settings in CROSSINGS:
        base = corners[corner]
        params = base.get("params", {})
        text.append(f"| {words} | {base['process']} | {settings.get('vdd', base['vdd']):g} V | "
                    f"{settings.get('temp', base['temp']):g} C | "
                    f"x{settings.get('res_scale', params.get('res_scale', 1)):g} |")
    text += ["", "<!-- generated by `make crossings` (python3 tools/crossings.py); edit the script, not this section -->", ""]
    text += ["Every figure is from the schematic (transistors with junction areas and estimated wire loads), "
             "one run of the bench named at each crossing. \"no figure\" means that the bench printed none, "
             "which is never a pass. A row marked (stretch) is printed and gates nothing.", ""]
    runs = []
    for block, bench, judge in BLOCKS:
        if bench in kept:
            if any((ROOT / out / f"{bench}_{crossing}" / "stamp.json").is_file() for crossing, *_ in crossings_of(bench)):
                raise SystemExit(f"{bench} has runs under {out} and is kept from the earlier document as well")
            section, lines = kept[bench]
            text += section
            runs += [(block, lines)]
            continue
        results = {}
        for crossing, *_ in crossings_of(bench):
            values, stamp = figures(ROOT / out / f"{bench}_{crossing}")
            if stamp is not None:
                results[crossing] = dict(values, refused=stamp["exit"] > 1)
                refused = refusal(ROOT / out / f"{bench}_{crossing}", stamp["exit"])
                runs.append((block, [f"| {block} | {crossing} | {stamp['commit']} | {stamp['seconds'] / 60:.1f} | "
                                     f"{stamp['exit']} | {refused} |"]))
        skipped, words = UNMEASURED.get(bench, ((), ""))
        held = [row for row in rows if row.bench == judge and row.corners is None and row.name not in skipped]
        held = [wireload.Row(row.name, f"{bench}.{row.figure.split('.', 1)[1]}", row.min, row.max, row.unit, row.stretch)
                for row in held] + EXTRA.get(bench, [])
        text += [f"## {block.capitalize()}", "", f"Bench `{bench}`."
                 + (f" Its figures are held to the {judge} bench's rows." if judge != bench else "")
                 + (" " + words if words else ""), ""]
        text += block_table(held, results, crossings_of(bench)) + [""]
    text += ["## Runs", "", "| Block | Crossing | Commit | Minutes | Exit | Refused or failed |", "|---|---|---|---|---|---|"]
    for _, lines in runs:
        text += lines
    text += ["", "Each run is `signoff sim signoff/siatick.toml BENCH --corner C --at NAME=VALUE ... -j 1` on its own, "
             "while the machine was shared with other work, so the minutes are wall time of one core. signoff sim exits "
             "1 when any row misses, so an exit of 1 alone is no failed simulation. A bench that stopped on a failed "
             "simulation has its error under Refused or failed, and every row that it left without a figure reads "
             "no figure.", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", help="benches to run, with commas (default: every block's)")
    parser.add_argument("--crossings", help="crossings to run, with commas (default: all four)")
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs already made")
    parser.add_argument("--keep", help="benches whose tables and runs are taken from the existing document, "
                                       "with commas, for blocks not run in this tree")
    args = parser.parse_args(argv)
    keep = args.keep.split(",") if args.keep else []
    benches = args.blocks.split(",") if args.blocks else [bench for _, bench, _ in BLOCKS if bench not in keep]
    chosen = args.crossings.split(",") if args.crossings else [c[0] for c in CROSSINGS]
    if unknown := [b for b in benches + keep if b not in [bench for _, bench, _ in BLOCKS]] + \
            [c for c in chosen if c not in [c[0] for c in CROSSINGS]]:
        raise SystemExit(f"unknown bench or crossing: {', '.join(unknown)}")
    if both := [b for b in keep if b in benches and not args.table_only]:
        raise SystemExit(f"run and kept at once: {', '.join(both)}")
    earlier = (ROOT / DOC).read_text() if (ROOT / DOC).is_file() else ""
    kept = kept_tables(earlier, keep) if keep else {}
    if lost := lost_runs(earlier, keep + ([] if args.table_only else benches)):
        raise SystemExit(f"the document has runs of {', '.join(lost)} that {OUT} lacks: run them or pass --keep")
    if not args.table_only:
        for crossing in chosen:
            for bench in benches:
                if bench in ONLY.get(crossing, (bench,)):
                    run(bench, crossing)
    wireload.write_doc(ROOT / DOC, document(kept=kept))
    print(f"wrote {DOC}")


if __name__ == "__main__":
    main()
