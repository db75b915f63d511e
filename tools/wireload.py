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
# a report of another commit serves only if the two differ in these alone
DOCUMENTS = ("doc", "README.md")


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
