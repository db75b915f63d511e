#!/usr/bin/env python3
"""Every bench at tt, ss and ff with doubled wire loads, against the same tree at the estimated load.

    python3 tools/wireload.py [--report build/signoff/siatick] [-j 2] [--benches mux,pfd] [--corners tt,ff]
"""
import argparse
import csv
import dataclasses
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/siatick.toml"
CORNERS = ("tt", "ss", "ff")
ESTIMATED = 0.15e-15
DOUBLED = 2 * ESTIMATED
OUT = Path("build/signoff/wireload")
DOC = Path("doc/wireload.md")
# A report of another commit serves only if the two differ in these alone. No bench that runs at a
# corner reads them: the documents, these table scripts, the tests (the planted faults' patches
# are not rerun here) and the pending list (only the logic bench reads it, and it has no corner).
DOCUMENTS = ("doc", "README.md", "tools", "tests", "signoff/pending")


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit_text(self):
        parts = ([f">= {self.min:g}"] if self.min is not None else []) + \
                ([f"<= {self.max:g}"] if self.max is not None else [])
        return ", ".join(parts)


def _config(config):
    data = tomllib.loads((ROOT / config).read_text())
    limits = tomllib.loads((ROOT / data["include"]).read_text()) if "include" in data else {}
    return data, limits


def rows(config=CONFIG):
    """Every [[spec]] row, the locked limits first, then the project's."""
    data, limits = _config(config)
    found = []
    for spec in limits.get("spec", []) + data.get("spec", []):
        corners = tuple(spec["corners"]) if "corners" in spec else None
        found.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                         bool(spec.get("stretch")), corners))
    return found


def corners(config=CONFIG):
    data, limits = _config(config)
    return limits.get("corner", []) + data.get("corner", [])


def benches(config=CONFIG):
    """[[bench]] entries by name."""
    data, limits = _config(config)
    return {bench["name"]: bench for bench in limits.get("bench", []) + data.get("bench", [])}


def margin(row, value):
    """Distance to the nearer limit in the row's unit, negative when the figure misses."""
    if value is None or math.isnan(value):
        raise ValueError(f"{row.name}: no figure")
    sides = ([value - row.min] if row.min is not None else []) + ([row.max - value] if row.max is not None else [])
    if not sides:
        raise ValueError(f"{row.name}: no limit")
    return min(sides)


def commit(root=ROOT):
    """The commit of a checkout, with '+changes' when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                           text=True, check=True)
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


# Figures

def read_values(folder):
    """{(row, corner): [values]} from a signoff folder's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    found = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(table.fieldnames or ()):
            raise ValueError(f"{path}: no row, where and value columns")
        for line in table:
            corner = line["where"].split()[0] if line["where"].strip() else ""
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: {line['row']} at {line['where']}: {line['value']!r} is no number")
            found.setdefault((line["row"], corner), []).append(value)
    return found


NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan)\s*$", re.M | re.I)


def log_values(folder, rows_):
    """{(row, corner): [value]} from each bench run's own log under a signoff folder.

    signoff gives a row no value at any corner once its bench failed at one, so the figures that
    the other corners printed are read where the bench wrote them."""
    found = {}
    for log in sorted(Path(folder, "spec").glob("*/*/*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        bench, corner = log.parent.parent.name, log.parent.name.split("_")[0]
        printed = {name.lower(): float(value) for name, value in NUMBER.findall(log.read_text(errors="replace"))}
        for row in rows_:
            key = row.figure.split(".", 1)
            if key[0] == bench and key[1].lower() in printed and not math.isnan(printed[key[1].lower()]):
                found.setdefault((row.name, corner), []).append(printed[key[1].lower()])
    return found


def with_logs(values, folder, rows_):
    """values, with the figures of rows that signoff left without one read from the run logs."""
    merged = dict(values)
    for key, numbers in log_values(folder, rows_).items():
        merged.setdefault(key, numbers)
    return merged


def worst(row, values):
    """The value of least margin, or None."""
    numbers = [v for v in values or () if not math.isnan(v)]
    return min(numbers, key=lambda v: margin(row, v)) if numbers else None


def pending_keys(path=ROOT / "signoff" / "pending"):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


@dataclasses.dataclass
class Line:
    row: Row
    corner: str
    estimated: float = None
    doubled: float = None
    skipped: str = ""
    listed: str = ""

    @property
    def margins(self):
        return tuple(None if v is None else margin(self.row, v) for v in (self.estimated, self.doubled))

    @property
    def move(self):
        low, high = self.margins
        return None if low is None or high is None else high - low

    @property
    def status(self):
        low, high = self.margins
        if self.skipped:
            words = self.skipped
        elif low is None and high is None:
            words = "no figure"
        elif high is None:
            words = "no figure at twice the load"
        elif low is None:
            words = ("met" if high >= 0 else "missed") + " at twice the load, no figure at the estimated load"
        elif high >= 0:
            words = "met" if low >= 0 else "met at twice the load only"
        else:
            words = "missed at twice the load" if low >= 0 else "missed at both loads"
        return ("stretch, " + words) if self.row.stretch else words

    @property
    def needs_listing(self):
        """A binding line that is not met at twice the load and has no pending row that covers it."""
        if self.row.stretch or self.listed or self.skipped.startswith("not rerun"):
            return False
        return not self.status.startswith("met")


def lines(rows_, estimated, doubled, corners_=CORNERS, skipped=None, pending=frozenset()):
    """One line per row and corner at which the row holds; skipped gives the reason for a bench not rerun."""
    found = []
    for row in rows_:
        for corner in corners_:
            if row.corners is not None and corner not in row.corners:
                continue
            line = Line(row, corner, worst(row, estimated.get((row.name, corner))),
                        worst(row, doubled.get((row.name, corner))), (skipped or {}).get(row.bench, ""))
            low, high = line.margins
            own, spec = f"wireload-{row.name}", f"siatick:spec:{row.name}"
            if own in pending:
                line.listed = own
            elif spec in pending and (low is None or low < 0):
                line.listed = spec
            found.append(line)
    return found


def number(value):
    return "-" if value is None else f"{value:.4g}"


def table(found):
    text = ["| Row | Limit | Unit | Corner | At 0.15 fF | At 0.3 fF | Margin at 0.15 fF | Margin at 0.3 fF | Move | Status | Pending |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for line in found:
        low, high = line.margins
        name = line.row.name + " (stretch)" * line.row.stretch
        text.append(f"| {name} | {line.row.limit_text()} | {line.row.unit} | {line.corner} | {number(line.estimated)} | "
                    f"{number(line.doubled)} | {number(low)} | {number(high)} | {number(line.move)} | {line.status} | "
                    f"{line.listed} |")
    return "\n".join(text)


# The run at the estimated load

def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def git(*words, cwd=ROOT):
    done = subprocess.run(["git", *words], cwd=cwd, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else None


def check_report(folder, stated=None, root=ROOT):
    """The commit of a signoff run folder of this tree and None, or None and why it is not of this tree.

    The run's commit is the HEAD of the checkout that holds the folder (CI's clone) or the one
    stated. It must equal this tree's, or differ from it in documents alone; neither checkout may
    have changes in tracked files outside the documents; and every input that the report hashed
    must equal this tree's file."""
    folder = Path(folder)
    report = folder / "report.json"
    if not report.is_file():
        return None, f"{report} is missing"
    data = json.loads(report.read_text())
    home = git("rev-parse", "--show-toplevel", cwd=folder)
    theirs = stated or (home and git("rev-parse", "HEAD", cwd=home))
    if not theirs:
        return None, f"{folder} is in no git checkout and no commit was stated"
    theirs = git("rev-parse", "--verify", "--quiet", theirs + "^{commit}", cwd=root)
    if not theirs:
        return None, f"the report's commit {stated or ''} is not in this repository"
    outside = [":(exclude)" + path for path in DOCUMENTS]
    if home and not stated and git("status", "--porcelain", "--untracked-files=no", "--", ".", *outside, cwd=home):
        return None, f"the checkout at {home} has changes in tracked files"
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", *outside, cwd=root):
        return None, "this tree has changes in tracked files"
    changed = git("diff", "--name-only", theirs, "HEAD", "--", ".", *outside, cwd=root)
    if changed is None:
        return None, "git diff failed"
    if changed:
        return None, f"the report is of {theirs[:12]}, which differs from HEAD in {len(changed.split())} files, " \
               f"{', '.join(changed.split()[:3])} among them"
    for path, digest in data.get("inputs", {}).items():
        if not (root / path).is_file() or sha256(root / path) != digest:
            return None, f"the report's input {path} differs from this tree's"
    return theirs, None


END = "<!-- end of the generated section; what follows is kept when the table is made again -->"


def write_doc(path, generated):
    """Write the generated section, keeping what an earlier version had below END."""
    path = Path(path)
    kept = path.read_text().split(END, 1)[1] if path.is_file() and END in path.read_text() else "\n"
    path.write_text(generated.rstrip("\n") + "\n\n" + END + kept)


# Runs

def simulate(benches_, corners_, jobs, out, doubled):
    words = ["signoff", "sim", CONFIG, *benches_, "--corner", ",".join(corners_), "-j", str(jobs), "--out", str(out)]
    if doubled:
        words += ["--at", f"cwire={DOUBLED:g}"]
    started, tree = time.time(), commit()
    print("$ " + " ".join(words), flush=True)
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "stdout.txt").write_text(done.stdout + done.stderr)
    broken = [line for line in done.stdout.splitlines() if " runs failed" in line or ": 1 of 1 runs" in line]
    # signoff sim exits 1 when a row misses; 2 and more mean it could not run
    if done.returncode > 1 or "Not a sign-off" not in done.stdout:
        raise SystemExit(f"signoff sim failed (exit {done.returncode}); see {out}/stdout.txt")
    stamp = {"command": " ".join(words), "commit": tree, "minutes": round((time.time() - started) / 60, 1),
             "broken": broken}
    (ROOT / out / "stamp.json").write_text(json.dumps(stamp, indent=1) + "\n")
    return stamp


def stamp_of(out):
    """The record of a run made earlier by simulate()."""
    path = ROOT / out / "stamp.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: the run was not made by this script")
    return json.loads(path.read_text())


def document(found, sources, command_line, partial=""):
    text = ["# Doubled wire loads", "",
            "Nothing analog is drawn on this kit, so there is no extracted layout to sign off. In its place every "
            "bench is rerun at tt, ss and ff with the estimated load on every local net doubled, from 0.15 fF to "
            "0.3 fF (the corner parameter cwire), and each row's margin at the two loads is compared. The locked "
            "corners are not touched: the doubled runs set cwire with `--at` on the command line.", "",
            "A margin is the distance from the figure to the nearer limit in the row's unit, negative when the "
            "row misses, and the move is the margin at 0.3 fF less the one at 0.15 fF. A row that misses at twice "
            "the load is listed in signoff/pending under `wireload-ROW`; a row that already misses at the "
            "estimated load stands there under its own key. Stretch rows are printed and gate nothing.", "",
            f"<!-- generated by `{command_line}`; edit tools/wireload.py, not this section -->", "",
            "Every figure is from the schematic (or the model fitted to it, for the model bench's rows); none is "
            "from an extracted layout. Where a bench failed at one corner, signoff gives its rows no value at any "
            "corner, so the figures of the corners that ran are read from their own logs.", ""]
    text += [f"- {name}: {words}" for name, words in sources] + [""]
    if partial:
        text += [partial, ""]
    text += [table(found), ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", help="signoff run folder of this tree at the estimated load (for example CI's)")
    parser.add_argument("--report-commit", help="the commit that the report was run on, where its folder is in no checkout")
    parser.add_argument("--benches", help="benches, with commas (default: every bench that a row reads at a corner)")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--doc", default=str(DOC), help="the document to write, or - for none")
    parser.add_argument("--table-only", action="store_true", help="make the table from the runs made before")
    args = parser.parse_args(argv)

    configured = benches()
    rows_ = rows()
    used = list(dict.fromkeys(row.bench for row in rows_ if row.bench in configured))
    corner_bound = [name for name in used if not configured[name].get("no_corners")]
    chosen = args.benches.split(",") if args.benches else corner_bound
    if unknown := [name for name in chosen if name not in corner_bound]:
        raise SystemExit(f"no bench that a row reads at a corner: {', '.join(unknown)}")
    corners_ = args.corners.split(",")
    out = Path(args.out)

    theirs, reason = check_report(args.report, args.report_commit) if args.report else (None, "no report was given")
    if theirs:
        estimated = with_logs(read_values(args.report), args.report, rows_)
        source = f"{args.report}, a signoff run of {theirs[:12]}, checked against this tree"
    else:
        if args.report:
            print(f"the report is not used: {reason}; the estimated load is rerun", flush=True)
        run = stamp_of(out / "estimated") if args.table_only else \
            simulate(chosen, corners_, args.jobs, out / "estimated", doubled=False)
        estimated = with_logs(read_values(out / "estimated"), out / "estimated", rows_)
        source = f"`{run['command']}` on {run['commit']}, {run['minutes']} minutes"
    run = stamp_of(out / "doubled") if args.table_only else \
        simulate(chosen, corners_, args.jobs, out / "doubled", doubled=True)
    doubled = with_logs(read_values(out / "doubled"), out / "doubled", rows_)

    skipped = {name: "not rerun, no corner bears on the bench" for name in used if name not in corner_bound}
    skipped.update({row.bench: "no figure, the bench is not built" for row in rows_ if row.bench not in configured})
    found = lines([row for row in rows_ if row.bench in chosen or not args.benches], estimated, doubled, corners_,
                  skipped=skipped, pending=pending_keys())
    print(table(found))
    if args.doc != "-":
        command_line = " ".join(["python3 tools/wireload.py", *(sys.argv[1:] if argv is None else argv)])
        sources = [("At 0.15 fF", source), ("At 0.3 fF", f"`{run['command']}` on {run['commit']}, {run['minutes']} minutes")]
        sources += [("Failed at 0.3 fF", line) for line in run["broken"]]
        partial = ""
        if args.benches or set(corners_) != set(CORNERS):
            partial = (f"This table covers the benches {', '.join(chosen)} at {', '.join(corners_)} alone, a trial of "
                       f"the script; the whole run is `make wireload`.")
        write_doc(ROOT / args.doc, document(found, sources, command_line, partial))
    failed = [line for line in found if line.needs_listing]
    for line in failed:
        print(f"not met at twice the load and not in signoff/pending: {line.row.name} at {line.corner}: {line.status}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
