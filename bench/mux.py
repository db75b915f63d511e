"""Injection mux in the ring with the select counter: ref-to-fb fall skew and the sel-rise level.

With MISMATCH_SEEDS=n in the environment the bench goes on to n fixed seeds of threshold
mismatch on the mux, each a rerun of the compared windows at the matched band and vctrl."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injection  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import select_windows as sw  # noqa: E402
import spicekit  # noqa: E402

RATIO = 8
ARRIVAL = 0.9e-9
WINDOWS = 3
PROBES = ("ref", "fb", "sel", "out")
MISMATCH_CELLS = ["sia_mux"]


def windows_run(rig, name, code, vctrl):
    """Start from park with three compared windows: signed skew and the least sel-rise level."""
    vdd = rig.vdd
    wave, plan = rig.inject(name, code, vctrl, RATIO, ARRIVAL, WINDOWS, probes=PROBES)
    t = wave["time"]

    def cross(net, kind, level=0.5):
        return measure.crossings(t, wave[net], level * vdd, kind)

    out_fall = cross("out", "fall")
    out_fall = out_fall[out_fall > plan["first"] - 0.1e-9]
    sel_high = np.interp(out_fall, t, wave["sel"]) > vdd / 2
    skew, n_ref, n_fb = sw.fall_skew(out_fall, sel_high, cross("ref", "rise"), cross("fb", "rise"))
    # sel rises while out is still rising on the ring's own edge, so a window reads the
    # level out dips to after rising, not the start of that edge
    level, n_windows = sw.least_level(t, wave["out"], cross("sel", "rise"), cross("ref", "rise", 0.2),
                                      plan["first"], rising=True)
    if n_windows < WINDOWS:
        raise spicekit.BenchError(f"{name}: only {n_windows} sel-rise windows found")
    print(f"# {name}: {n_ref} injected and {n_fb} ring edges, {n_windows} sel-rise windows", file=sys.stderr)
    return skew, level


def seed_count():
    text = os.environ.get("MISMATCH_SEEDS", "0")
    if not text.isdigit():
        raise spicekit.BenchError(f"MISMATCH_SEEDS must be a whole number, not {text!r}")
    return int(text)


def matched_point(corner):
    """Rig, band and vctrl for 4 GHz free-running at the corner."""
    rig = injection.Rig(corner)
    tuning = injection.Tuning(rig)
    tuning.measure([(c, tuning.mid) for c in (0, 21, 42, 63)], rig.sweep_stop, slow_ok=True)
    home = tuning.code_for(injection.T_REF / RATIO)
    tuning.measure([(c, tuning.mid) for c in (home - 1, home, home + 1) if 0 <= c <= 63])
    code, vctrl = tuning.setting(injection.T_REF / RATIO, tuning.slope(home))
    print(f"# band {code}, vctrl {vctrl:.4f} V for 4.0 GHz free-running", file=sys.stderr)
    return rig, code, vctrl


def seed_skews(corner, code, vctrl, seeds):
    """Signed ref-to-fb skew in seconds of each seed of mismatch on the mux, at one band and vctrl."""
    text = corner.netlist.read_text()
    skews = {}
    for seed in seeds:
        cells = corner.dir / f"cells_seed{seed}.sp"
        cells.write_text(mismatch.netlist(text, seed, corner.sigma_vt1, MISMATCH_CELLS))
        seeded = injection.Rig(corner, cells=cells)
        skews[seed], _ = windows_run(seeded, f"inject_seed{seed}", code, vctrl)
    return skews


def main():
    corner = spicekit.Corner()
    seeds = seed_count()

    # band and vctrl for 4 GHz, then a start from park with three compared windows
    rig, code, vctrl = matched_point(corner)
    skew, level = windows_run(rig, "inject", code, vctrl)
    results = {"ref_fb_skew_ps": abs(skew) * 1e12, "ref_fb_skew_signed_ps": skew * 1e12,
               "least_level_frac": level / rig.vdd}

    # mismatch seeds at the same band and vctrl
    if seeds:
        started = time.monotonic()
        skews = seed_skews(corner, code, vctrl, range(1, seeds + 1))
        for seed, value in skews.items():
            results[f"skew_seed{seed}_ps"] = value * 1e12
        worst = max(skews, key=lambda s: (abs(skews[s]), -s))
        results["skew_worst_seed"] = worst
        results["skew_worst_ps"] = skews[worst] * 1e12
        results["seed_seconds"] = (time.monotonic() - started) / seeds
    return results


if __name__ == "__main__":
    try:
        results = main()
    except (spicekit.BenchError, ValueError, OSError) as error:
        spicekit.fail(str(error))
    for name, value in results.items():
        print(f"{name} = {value:.0f}" if name.endswith("seed") else f"{name} = {value:.4g}")
