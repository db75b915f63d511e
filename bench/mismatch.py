"""Fixed-seed threshold mismatch on the devices of chosen cells, and the worst seed of a set."""

import re

import numpy as np

from spicekit import BenchError


def netlist(text, seed, sigma_vt1, cells):
    """Copy of the netlist with delvtrand on every device of each cell in `cells`.

    The shifts are drawn from one generator seeded with `seed`, cell by cell in the order of
    `cells` and device by device in the order of the netlist, with sigma = sigma_vt1 / sqrt(nfin);
    seed None gives zero shifts. Every instance of a cell shares its definition, so only a cell
    placed once gets mismatch between the devices that the circuit compares."""
    cells = list(cells)
    if not cells:
        raise BenchError("no cell to put mismatch on")
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    inside, found, devices = None, set(), {cell: [] for cell in cells}
    for i, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] in devices:
            inside = words[1]
            found.add(inside)
        elif key == ".ends" and inside:
            inside = None
        elif inside and key.startswith("n"):
            body = line.partition("$")[0]
            fins = re.search(r"\bnfin\s*=\s*(\d+)", body, re.I)
            if not fins or int(fins.group(1)) < 1:
                raise BenchError(f"no nfin on device line: {line.strip()}")
            if re.search(r"\bdelvtrand\s*=", body, re.I):
                raise BenchError(f"device already carries delvtrand: {line.strip()}")
            devices[inside].append((i, int(fins.group(1))))
    missing = [cell for cell in cells if cell not in found]
    if missing or inside:
        raise BenchError("no complete .subckt " + ", ".join(missing or [inside]) + " in the netlist")
    empty = [cell for cell, found_devices in devices.items() if not found_devices]
    if empty:
        raise BenchError("no device inside .subckt " + ", ".join(empty))

    # draws go cell by cell in the order given, so a seed means the same shifts in every bench
    rng = None if seed is None else np.random.default_rng(seed)
    for cell in cells:
        for i, fins in devices[cell]:
            body, _, comment = lines[i].partition("$")
            shift = 0.0 if rng is None else rng.normal(0.0, sigma_vt1 / np.sqrt(fins))
            lines[i] = f"{body.rstrip()} delvtrand={shift:.6e}" + (f" ${comment}" if comment else "")
    return "\n".join(lines) + "\n"


def worst_seed(figures, matched, direction):
    """Seed whose figure lies furthest from the matched one in `direction` (+1 or -1).

    figures maps seed to figure; every figure must be a finite number."""
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, not {direction!r}")
    if not figures:
        raise ValueError("no seed has a figure")
    values = {seed: float(value) for seed, value in figures.items()}
    bad = [seed for seed, value in values.items() if not np.isfinite(value)]
    if bad or not np.isfinite(matched):
        raise ValueError(f"no finite figure for seeds {bad or ['matched']}")
    seed = max(values, key=lambda s: (direction * (values[s] - matched), -s))
    return seed, values[seed] - matched
