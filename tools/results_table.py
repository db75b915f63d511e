#!/usr/bin/env python3
"""The README's results table, from the values.csv of a signoff run and the configuration.

    python3 tools/results_table.py build/signoff/siatick/spec/values.csv > table.md

One line per row of the specification and of the project, in the configuration's order: the
limit, the figure at tt, ss and ff (the worst where a corner has several), the bench that made
it and whether it is a schematic or model figure. A row with no figure says so.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
# benches whose figure is not a transistor figure, whatever netlist signoff names for their runs
KINDS = {"model": "model fitted to the schematic", "step": "model against the schematic",
         "logic": "RTL around the model", "reset": "RTL"}


def rows(config):
    """(name, limit text, unit, bench) of every [[spec]] row, limits file first."""
    data = tomllib.loads((ROOT / config).read_text())
    limits = tomllib.loads((ROOT / data["include"]).read_text())
    out = []
    for spec in limits.get("spec", []) + data.get("spec", []):
        parts = []
        if "min" in spec:
            parts.append(f">= {spec['min']:g}")
        if "max" in spec:
            parts.append(f"<= {spec['max']:g}")
        bench = spec["figure"].split(".")[0]
        out.append((spec["name"], ", ".join(parts), spec.get("unit", ""), bench,
                    spec.get("min"), spec.get("max")))
    return out


def figures(path):
    """{(row, corner): (value, netlist)}; a corner given as 'ss ratio=8.0' counts as ss."""
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            try:
                value = float(entry["value"])
            except ValueError:
                continue
            key = (entry["row"], corner)
            found.setdefault(key, []).append((value, entry.get("netlist", "")))
    return found


def cell(found, row, corner):
    values = found.get((row, corner))
    if not values:
        return "-"
    return ", ".join(f"{v:.4g}" for v, _ in values)


def kind(found, row, bench):
    if bench in KINDS:
        return KINDS[bench]
    kinds = {k for (r, _), values in found.items() if r == row for _, k in values}
    return "/".join(sorted(kinds)) if kinds else "not run"


def status(found, name, low, high):
    values = [v for (r, _), entries in found.items() if r == name for v, _ in entries]
    if not values:
        return "no figure"
    inside = all((low is None or v >= low) and (high is None or v <= high) for v in values)
    return "met" if inside else "missed"


def main(values_csv, config="signoff/siatick.toml"):
    found = figures(values_csv)
    lines = ["| Row | Limit | Unit | tt | ss | ff | Status | Bench | Kind |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, limit, unit, bench, low, high in rows(config):
        cells = [cell(found, name, c) for c in CORNERS]
        lines.append(f"| {name} | {limit} | {unit} | " + " | ".join(cells)
                     + f" | {status(found, name, low, high)} | {bench} | {kind(found, name, bench)} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: results_table.py VALUES_CSV [CONFIG]")
    print(main(*sys.argv[1:]))
