"""Injection mux in the ring with the select counter: ref-to-fb fall skew and the sel-rise level."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injection  # noqa: E402
import measure  # noqa: E402
import select_windows as sw  # noqa: E402
import spicekit  # noqa: E402

RATIO = 8
ARRIVAL = 0.9e-9
WINDOWS = 3
PROBES = ("ref", "fb", "sel", "out")


def main():
    corner = spicekit.Corner()
    vdd = corner.vdd
    rig = injection.Rig(corner)
    tuning = injection.Tuning(rig)

    # band and vctrl for 4 GHz, then a start from park with three compared windows
    tuning.measure([(c, tuning.mid) for c in (0, 21, 42, 63)], rig.sweep_stop, slow_ok=True)
    home = tuning.code_for(injection.T_REF / RATIO)
    tuning.measure([(c, tuning.mid) for c in (home - 1, home, home + 1) if 0 <= c <= 63])
    code, vctrl = tuning.setting(injection.T_REF / RATIO, tuning.slope(home))
    print(f"# band {code}, vctrl {vctrl:.4f} V for 4.0 GHz free-running", file=sys.stderr)
    wave, plan = rig.inject("inject", code, vctrl, RATIO, ARRIVAL, WINDOWS, probes=PROBES)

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
        raise spicekit.BenchError(f"only {n_windows} sel-rise windows found")
    print(f"# {n_ref} injected and {n_fb} ring edges, {n_windows} sel-rise windows", file=sys.stderr)
    return {"ref_fb_skew_ps": abs(skew) * 1e12, "least_level_frac": level / vdd}


if __name__ == "__main__":
    try:
        results = main()
    except (spicekit.BenchError, ValueError, OSError) as error:
        spicekit.fail(str(error))
    print(f"ref_fb_skew_ps = {results['ref_fb_skew_ps']:.3f}")
    print(f"least_level_frac = {results['least_level_frac']:.4f}")
