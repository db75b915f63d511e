"""Injection mux in the ring with the select counter: ref-to-fb skew and the sel-rise level."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicekit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T_REF = 2e-9
KIT = ["BUFx2_ASAP7_75t_L"]
PROBES = ["ref", "out", "fb", "sel", "selb", "pfd_en"]

# Mode latches of sia_ctr: storage node and its level for park high or low.
def initial_state(parked, vdd):
    """Node settings that start sia_ctr parked (hold high) or free-running, inject low."""
    park = 1 if parked else 0
    levels = {
        "pa": park, "pak": park, "pab": 1 - park,
        "holdb": 1 - park, "hdk": 1 - park, "hold": park,
        "ia": 0, "iak": 0, "iab": 1, "ib": 1, "ibk": 1, "injr": 0,
        "pm": 0, "pmk": 0, "pmb": 1, "ps": 1, "psk": 1, "c": 1,
    }
    lines = [f"v(xctr.{node})={level * vdd:.4f}" for node, level in levels.items()]
    lines += [f"v(pfd_en)=0", f"v(selb)={(1 - park) * vdd:.4f}"]
    return ".ic " + " ".join(lines)


def source(net, steps):
    """A control from a PWL source through a kit buffer; steps are (time, level) pairs."""
    points = ["0 {%d*vdd}" % steps[0][1]]
    level = steps[0][1]
    for t, new in steps[1:]:
        points.append(f"{t:.5g} {{{level}*vdd}}")
        points.append(f"{t + 15e-12:.5g} {{{new}*vdd}}")
        level = new
    return (f"V{net} {net}_src 0 pwl({' '.join(points)})\n"
            f"X{net}buf 0 vaid {net}_src {net} BUFx2_ASAP7_75t_L")


def reference(stop_after=None):
    """500 MHz reference with 15 ps edges through a kit buffer, optionally held low after a time."""
    if stop_after is None:
        src = "pulse(0 {vdd} 1n 15p 15p 985p 2n)"
    else:
        points = ["0 0"]
        t = 1e-9
        while t + T_REF / 2 < stop_after:
            points += [f"{t:.5g} 0", f"{t + 15e-12:.5g} {{vdd}}",
                       f"{t + 1e-9:.5g} {{vdd}}", f"{t + 1.015e-9:.5g} 0"]
            t += T_REF
        src = f"pwl({' '.join(points)})"
    return f"Vref ref_src 0 {src}\nXrefbuf 0 vaid ref_src ref BUFx2_ASAP7_75t_L"


def deck(corner, kit, name, code, vctrl, ratio, park, inject, stop, parked,
         ref_stop=None):
    bits = [(code >> i) & 1 for i in range(6)]
    r = ratio - 6
    static = {"r0": r & 1, "r1": r >> 1, "en": 1, **{f"b{i}": bits[i] for i in range(6)}}
    lines = [
        f"* Siatick {name}, {corner.name}, N = {ratio}, band {code}, vctrl {vctrl:.4f}",
        corner.includes().rstrip(),
        f".include {kit}",
        f".include {ROOT / 'spice' / 'sia_line.sp'}",
        ".options method=trap klu abstol=1e-10",
        "",
        "* supplies: the blocks on vdd, bench drivers on vaid",
        "Vdd vdd 0 {vdd}",
        "Vaid vaid 0 {vdd}",
        "",
        "* reference and controls through kit buffers",
        reference(ref_stop),
        source("park", park),
        source("inject", inject),
    ]
    for net, level in static.items():
        lines.append(source(net, [(0, level)]))
    lines += [
        f"Vctrl vctrl 0 {vctrl:.6f}",
        "",
        "* ring, bias and select counter",
        "Xline ref sel selb out s1 s2 s3 fb vbp vbn b0 b1 b2 b3 b4 b5 vdd 0 sia_line",
        "Xvi vctrl en vbp vbn icp vdd 0 sia_vi",
        "Xctr out ref park inject r0 r1 sel selb pfd_en vdd 0 sia_ctr",
        "",
        "* loads: pump mirror diode, detector and output buffer pins",
        "Nicp icp icp vdd vdd pmos_lvt l=20n nfin=4",
        "Cfb fb 0 1f",
        "Csel sel 0 0.3f",
        "Cpfd pfd_en 0 0.3f",
        "",
        initial_state(parked, corner.vdd),
        f".tran 1p {stop:.5g} 0 1p uic",
        ".save " + " ".join(f"v({p})" for p in PROBES),
        ".control",
        "run",
        spicekit.end_marker().rstrip(),
        f"wrdata {name}.dat " + " ".join(f"v({p})" for p in PROBES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(corner, kit, name, stop, **kw):
    spicekit.run(deck(corner, kit, name, stop=stop, **kw), corner.dir, name, tstop=stop)
    return spicekit.read_wrdata(corner.dir / f"{name}.dat", PROBES)


def free_period(corner, kit, code, vctrl, ratio=8):
    """Mean fb period of the free-running ring (park and inject low)."""
    name = f"free_{ratio}_{code}_{vctrl:.4f}".replace(".", "p")
    w = simulate(corner, kit, name, 3.5e-9, code=code, vctrl=vctrl, ratio=ratio,
                 park=[(0, 0)], inject=[(0, 0)], parked=False)
    keep = w["time"] > 1e-9
    f = measure.frequency(w["time"][keep], w["fb"][keep], corner.vdd / 2, skip=1)
    return 1 / f


def tune(corner, kit, f_target, ratio):
    """Band code and vctrl that put the free-running ring at f_target."""
    vdd = corner.vdd
    low, high = 0.3 * vdd, 0.7 * vdd
    mid = 0.5 * vdd
    t_target = 1 / f_target
    t0 = free_period(corner, kit, 0, mid, ratio)
    t16 = free_period(corner, kit, 16, mid, ratio)
    code = int(np.clip(round((t_target - t0) / (t16 - t0) * 16), 0, 63))
    for _ in range(4):
        t_mid = free_period(corner, kit, code, mid, ratio)
        probe = high if t_mid > t_target else low
        t_probe = free_period(corner, kit, code, probe, ratio)
        vctrl = mid + (t_target - t_mid) * (probe - mid) / (t_probe - t_mid)
        if low <= vctrl <= high:
            return code, vctrl
        step = 1 if vctrl > high else -1
        if not 0 <= code + step <= 63:
            break
        code += step
    raise spicekit.BenchError(f"no band reaches {f_target / 1e9:.3f} GHz inside the compliance window")


def edges(w, net, vdd, edge, level=0.5):
    return measure.crossings(w["time"], w[net], level * vdd, edge)


def skew_and_level(w, vdd, after):
    """Mux ref-to-fb fall skew and least out level inside the sel-rise windows, after a time."""
    t = w["time"]
    out_fall = edges(w, "out", vdd, "fall")
    ref_rise = edges(w, "ref", vdd, "rise")
    fb_rise = edges(w, "fb", vdd, "rise")
    ref_delay, fb_delay = [], []
    for t_out in out_fall[out_fall > after]:
        sel_high = np.interp(t_out, t, w["sel"]) > vdd / 2
        source = ref_rise if sel_high else fb_rise
        before = source[(source < t_out) & (source > t_out - 100e-12)]
        if before.size:
            (ref_delay if sel_high else fb_delay).append(t_out - before[-1])
    if len(ref_delay) < 3 or len(fb_delay) < 10:
        raise spicekit.BenchError(f"{len(ref_delay)} injected and {len(fb_delay)} ring edges found")
    skew = np.mean(ref_delay) - np.mean(fb_delay)

    # window: sel crosses half supply rising until ref starts its injected edge
    levels = []
    ref_start = edges(w, "ref", vdd, "rise", 0.2)
    for t_sel in edges(w, "sel", vdd, "rise"):
        if t_sel < after:
            continue
        ends = ref_start[ref_start > t_sel]
        if not ends.size:
            continue
        inside = (t >= t_sel) & (t <= ends[0])
        levels.append(w["out"][inside].min() / vdd)
    if len(levels) < 3:
        raise spicekit.BenchError(f"only {len(levels)} sel-rise windows found")
    return skew, min(levels), len(ref_delay), len(fb_delay)


def main():
    try:
        corner = spicekit.Corner()
        kit = spicekit.kit_schematics(KIT, corner.dir / "kit.sp")
        code, vctrl = tune(corner, kit, 4.0e9, 8)
        print(f"# band {code}, vctrl {vctrl:.4f} V for 4.0 GHz free-running", file=sys.stderr)

        # parked from the start, park released so that injection starts at the 5 ns reference edge
        w = simulate(corner, kit, "inject", 17e-9, code=code, vctrl=vctrl, ratio=8,
                     park=[(0, 1), (2.2e-9, 0)], inject=[(0, 0), (2.2e-9, 1)], parked=True)
        skew, level, n_ref, n_fb = skew_and_level(w, corner.vdd, 6e-9)
    except (spicekit.BenchError, ValueError) as err:
        spicekit.fail(str(err))
    print(f"# {n_ref} injected and {n_fb} ring edges", file=sys.stderr)
    print(f"ref_fb_skew_ps = {abs(skew) * 1e12:.3f}")
    print(f"least_level_frac = {level:.4f}")


if __name__ == "__main__":
    main()
