"""Select counter mode changes: first comparison after park, cycle count, and a lost reference."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import mux  # noqa: E402
import spicekit  # noqa: E402

T_REF = 2e-9
ARRIVALS = [0.1e-9, 0.5e-9, 0.9e-9, 1.3e-9, 1.7e-9]
REF_EDGE = 3e-9
LOST_AFTER = 21e-9
LOST_SPAN = 10e-9


def first_injection(w, vdd, after):
    """Reference rising edge that ends the park window, the first after `after`."""
    sel_fall = mux.edges(w, "sel", vdd, "fall")
    sel_fall = sel_fall[sel_fall > after]
    if not sel_fall.size:
        raise spicekit.BenchError("sel never fell after inject was raised")
    ref_rise = mux.edges(w, "ref", vdd, "rise")
    before = ref_rise[ref_rise < sel_fall[0]]
    if not before.size or sel_fall[0] - before[-1] > 0.3e-9:
        raise spicekit.BenchError("first sel fall is not an injected reference edge")
    return before[-1]


def check_run(w, vdd, ratio, t_inject):
    """First comparison error and the number of reference cycles without exactly N ring cycles."""
    ref_rise = mux.edges(w, "ref", vdd, "rise")
    fb_rise = mux.edges(w, "fb", vdd, "rise")
    half = T_REF / ratio / 2
    t_compare = ref_rise[ref_rise > t_inject + T_REF / 2]
    if not t_compare.size:
        raise spicekit.BenchError("run ends before the first comparison")
    near = fb_rise[np.abs(fb_rise - t_compare[0]) < half]
    if near.size != 1:
        raise spicekit.BenchError(f"{near.size} fb edges near the first compared reference edge")
    error = abs(near[0] - t_compare[0])

    cycles = ref_rise[ref_rise >= t_inject - 1e-12]
    if cycles.size < 3:
        raise spicekit.BenchError("fewer than two reference cycles after the first injection")
    errors = 0
    for start, stop in zip(cycles[:-1], cycles[1:]):
        count = np.count_nonzero((fb_rise > start + half) & (fb_rise <= stop + half))
        errors += count != ratio
    return error, errors, cycles.size - 1


def main():
    worst_error, count_errors = 0.0, 0
    try:
        corner = spicekit.Corner()
        vdd = corner.vdd
        kit = spicekit.kit_schematics(mux.KIT, corner.dir / "kit.sp")
        tuned = {}
        for ratio in (6, 8):
            code, vctrl = mux.tune(corner, kit, ratio / T_REF, ratio)
            tuned[ratio] = (code, vctrl)
            print(f"# N = {ratio}: band {code}, vctrl {vctrl:.4f} V", file=sys.stderr)

            # park released at several times over one reference period
            for arrival in ARRIVALS:
                t_release = REF_EDGE + arrival
                retimed = np.ceil((t_release - 2e-9) / T_REF) * T_REF + 2e-9
                stop = retimed + 1e-9 + 3 * T_REF + 0.3e-9
                name = f"park_{ratio}_{round(arrival * 1e12)}ps"
                w = mux.simulate(corner, kit, name, stop, code=code, vctrl=vctrl, ratio=ratio,
                                 park=[(0, 1), (t_release, 0)], inject=[(0, 0), (t_release, 1)],
                                 parked=True)
                t_inject = first_injection(w, vdd, t_release)
                error, errors, cycles = check_run(w, vdd, ratio, t_inject)
                print(f"# {name}: first injection {t_inject * 1e9:.3f} ns, error "
                      f"{error * 1e12:.1f} ps, {errors} of {cycles} cycles miscounted",
                      file=sys.stderr)
                worst_error = max(worst_error, error)
                count_errors += errors

        # reference lost with injection running
        code, vctrl = tuned[8]
        stop = LOST_AFTER + LOST_SPAN
        w = mux.simulate(corner, kit, "lost_ref", stop, code=code, vctrl=vctrl, ratio=8,
                         park=[(0, 1), (1.3e-9, 0)], inject=[(0, 0), (1.3e-9, 1)],
                         parked=True, ref_stop=LOST_AFTER)
        fb_rise = mux.edges(w, "fb", vdd, "rise")
        lost_edges = np.count_nonzero((fb_rise > LOST_AFTER) & (fb_rise <= stop))
    except (spicekit.BenchError, ValueError) as err:
        spicekit.fail(str(err))

    print(f"first_error_ps = {worst_error * 1e12:.2f}")
    print(f"count_errors = {count_errors}")
    print(f"lost_ref_edges = {lost_edges}")


if __name__ == "__main__":
    main()
