#!/usr/bin/env python3
"""The README's results table, from the bench logs of a signoff run and the configuration.

    python3 tools/results_table.py build/signoff/siatick > table.md

One line per row of the specification and of the project, in the configuration's order: the
limit, the figure each bench printed at tt, ss and ff, whether every printed figure lies within
the limit, the bench that made it and whether it is a schematic, model or RTL figure. With
--datasheet the table also gives the least margin over the corners and the command that reruns
the row's bench. Figures
are read from each run's log (command.log for a script, run.log for a deck), so a corner that
printed one still shows when another corner gave none. A row with no figure says so.
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
# figures that are not transistor figures, by figure or by bench
KINDS = {"step.error_pct": "model against the schematic", "model": "model fitted to the schematic",
         "logic": "RTL around the model", "reset": "RTL", "flow": "logic layout, stock flow"}
# benches that no corner bears on, and the settings the CI run gives a bench
NO_CORNERS = ("logic", "reset", "flow")
AT = {"loop": {"ratio": 8}}
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def rows(config):
    """(name, figure, limit text, unit, min, max) of every [[spec]] row, limits file first."""
    data = tomllib.loads((ROOT / config).read_text())
    limits = tomllib.loads((ROOT / data["include"]).read_text())
    out = []
    for spec in limits.get("spec", []) + data.get("spec", []):
        parts = []
        if "min" in spec:
            parts.append(f">= {spec['min']:g}")
        if "max" in spec:
            parts.append(f"<= {spec['max']:g}")
        out.append((spec["name"], spec["figure"], ", ".join(parts), spec.get("unit", ""),
                    spec.get("min"), spec.get("max"), spec.get("corners", list(CORNERS)),
                    spec.get("at", {})))
    return out


def margin(values, low, high):
    """Least distance of the printed figures inside the limits, negative when one lies outside;
    as a share of the limit where the limit is not zero, else in the row's unit."""
    printed = [v for v in values if v is not None]
    if not printed:
        return None
    distances = []
    if low is not None:
        distances.append((min(printed) - low, low))
    if high is not None:
        distances.append((high - max(printed), high))
    if not distances:
        return None
    distance, limit = min(distances, key=lambda d: d[0] / abs(d[1]) if d[1] else d[0])
    if limit:
        return f"{100 * distance / abs(limit):+.1f} %"
    return f"{distance:+.4g}"


def command(bench, corners, at, config="signoff/siatick.toml"):
    """The signoff command that reruns the bench of a row at its corners."""
    text = f"signoff sim {config} {bench}"
    if bench not in NO_CORNERS:
        text += " --corner " + ",".join(c for c in CORNERS if c in corners)
    settings = dict(AT.get(bench, {}), **at)
    text += "".join(f" --at {name}={value:g}" for name, value in settings.items())
    return f"`{text}`"


def figures(build):
    """{(bench, corner): {name: value}} from every run log under build/spec."""
    found = {}
    for log in sorted(Path(build, "spec").glob("*/*/*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        bench, corner = log.parent.parent.name, log.parent.name.split("_")[0]
        values = found.setdefault((bench, corner), {})
        for name, value in NUMBER.findall(log.read_text(errors="replace")):
            try:
                values[name.lower()] = float(value)
            except ValueError:
                pass
    return found


def main(build, config="signoff/siatick.toml", datasheet=False):
    found = figures(build)
    if datasheet:
        lines = ["| Row | Limit | Unit | tt | ss | ff | Margin | Status | Kind | Command |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
    else:
        lines = ["| Row | Limit | Unit | tt | ss | ff | Status | Bench | Kind |",
                 "|---|---|---|---|---|---|---|---|---|"]
    for name, figure, limit, unit, low, high, corners, at in rows(config):
        bench, key = figure.split(".", 1)
        values = {c: found.get((bench, c), {}).get(key.lower()) for c in CORNERS if c in corners}
        cells = ["n/a" if c not in corners else "-" if values[c] is None else f"{values[c]:.4g}"
                 for c in CORNERS]
        printed = [v for v in values.values() if v is not None]
        ran = [c for c in corners if (bench, c) in found]
        silent = [c for c in ran if values.get(c) is None]
        if not printed:
            status = "no figure"
        elif all((low is None or v >= low) and (high is None or v <= high) for v in printed):
            status = "met" if not silent else f"met where printed, no figure at {', '.join(silent)}"
        else:
            status = "missed"
        kind = KINDS.get(figure, KINDS.get(bench, "schematic" if ran else "not run"))
        if datasheet:
            least = margin(values.values(), low, high) or "-"
            lines.append(f"| {name} | {limit} | {unit} | " + " | ".join(cells)
                         + f" | {least} | {status} | {kind} | {command(bench, corners, at, config)} |")
            continue
        lines.append(f"| {name} | {limit} | {unit} | " + " | ".join(cells) + f" | {status} | {bench} | {kind} |")
    return "\n".join(lines)


if __name__ == "__main__":
    arguments = [a for a in sys.argv[1:] if a != "--datasheet"]
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: results_table.py [--datasheet] BUILD_FOLDER [CONFIG]")
    print(main(*arguments, datasheet="--datasheet" in sys.argv[1:]))
