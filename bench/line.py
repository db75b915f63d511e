#!/usr/bin/env python3
"""Free-running delay line at one corner: band plan, fine range, overlap and gain."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
from measure import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LINE = ROOT / "spice" / "sia_line.sp"
FRACTIONS = (0.3, 0.5, 0.7)
CODES = range(64)
PERIODS = 8
TARGET = 4.0e9


def deck(corner, runs, replica=False):
    """One ngspice deck holding every run in `runs`, each a dict."""
    vdd = corner.vdd
    half = vdd / 2
    lines = [
        "* delay line, free running",
        corner.includes().rstrip(),
        f".include {LINE}",
        ".include kit.sp",
        "",
        "* supplies",
        "Vline vline 0 {vdd}",
        "Vbias vbias 0 {vdd}",
        "Vpump vpump 0 {vdd}",
        "Vkit vkit 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* control voltage through the pump's stand-in resistance",
        f"Vctrl vsource 0 {half}",
        "Rctrl vsource vctrl 1k",
        "",
        "* logic inputs through kit inverters",
    ]
    # every driver inverts, so its source carries the complement
    for name, level in (("en", 0), ("sel", vdd), ("selb", 0), ("ref", vdd)):
        lines.append(f"V{name} {name}_in 0 {level}")
        lines.append(f"Xd{name} vss vkit {name}_in {name} INVx1_ASAP7_75t_L")
    for i in range(6):
        lines.append(f"Vb{i} b{i}_in 0 {vdd}")
        lines.append(f"Xdb{i} vss vkit b{i}_in b{i} INVx1_ASAP7_75t_L")
    lines += [
        "",
        "* line, bias and the pump's diode",
        "Xline ref sel selb out s1 s2 s3 fb vbp vbn b0 b1 b2 b3 b4 b5 vline vss sia_line",
        "Xvi vctrl en vbp vbn icp vbias vss sia_vi",
        "Npump icp icp vpump vpump pmos_lvt l=20n nfin=4",
        "",
        "* fb loads: counter, PFD and buffer inputs",
        "Xload1 vss vkit fb load1 INVx1_ASAP7_75t_L",
        "Xload2 vss vkit fb load2 INVx1_ASAP7_75t_L",
        "Xload3 vss vkit fb load3 INVx1_ASAP7_75t_L",
    ]
    if replica:
        # one stage's head and foot at half supply give the starving current
        lines += [
            "Vhalf half 0 {vdd/2}",
            "Vrep_p rep_p half 0",
            "Nrep_p rep_p vbp vline vline pmos_lvt l=20n nfin=6",
            "Vrep_n rep_n half 0",
            "Nrep_n rep_n vbn vss vss nmos_lvt l=20n nfin=6",
        ]
    lines += [
        "",
        ".ic v(out)=0 v(s1)={vdd} v(s2)=0 v(s3)={vdd} v(fb)=0",
        ".options method=trap",
        "",
        ".control",
        "let tp = 0.3n",
    ]
    for run in runs:
        lines.append(f"* {run['name']}")
        lines.append(f"alter vctrl dc={run['vctrl']:.6g}")
        for source in ("vline", "vbias", "vpump"):
            lines.append(f"alter {source} dc={run.get('vdd', vdd):.6g}")
        for i in range(6):
            level = 0 if run["code"] >> i & 1 else vdd
            lines.append(f"alter vb{i} dc={level}")
        # the next code is a little slower, so its run is sized from this one's period
        if run.get("tstop"):
            lines.append(f"let tstop = {run['tstop']:.6g}")
        else:
            lines.append(f"let tstop = 50p + {PERIODS + 2.6}*tp")
        # frequency needs no finer step than this; 5 ps steps stall the solver on vctrl
        if run.get("tmax"):
            lines.append(f"let tstep = {run['tmax']:.6g}")
        else:
            lines += ["let tstep = tp / 120", "if tstep > 2p", "let tstep = 2p", "end"]
        lines.append("tran $&tstep $&tstop 0 $&tstep")
        lines.append(f"echo \"tstop_{run['name']} = $&tstop\"")
        vectors = "v(fb)"
        if replica:
            vectors += " i(vline) i(vbias) i(vpump) i(vrep_p) i(vrep_n)"
        lines.append(f"wrdata {run['name']}.txt {vectors}")
        # period from the rising edges in vector form, since a failed .meas logs an error
        lines += [f"let above = v(fb) gt {half:.6g}",
                  "let last = length(above) - 1",
                  "let prev = last - 1",
                  "let rises = (above[1,$&last] - above[0,$&prev]) gt 0.5",
                  "let nrise = mean(rises) * last",
                  "if nrise > 2",
                  "let when = time[1,$&last]",
                  "let tp = (vecmax(when * rises) - vecmin(when + (1 - rises))) / (nrise - 1)",
                  "end"]
        lines.append(spicekit.end_marker().replace("sia_tend", f"tend_{run['name']}").rstrip())
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, runs, name, replica=False):
    """Run a batch; return per-run waveforms and the stop times that were reached."""
    try:
        log = spicekit.run(deck(corner, runs, replica), corner.dir, name)
    except spicekit.BenchError:
        # a run that stalls on a long step is redone below at 1 ps
        log = (corner.dir / f"{name}.log").read_text(errors="replace")
    values = spicekit.measures(log)
    waves, stalled = {}, []
    for run in runs:
        end = values.get(f"tend_{run['name']}".lower())
        stop = values.get(f"tstop_{run['name']}".lower())
        if end is None or stop is None or end < stop * (1 - 1e-6):
            if run.get("tmax"):
                raise spicekit.BenchError(f"{run['name']}: transient did not finish; see {name}.log")
            stalled.append(dict(run, tmax=1e-12, tstop=stop))
            continue
        names = ["fb"]
        if replica:
            names += ["iline", "ibias", "ipump", "irep_p", "irep_n"]
        waves[run["name"]] = (end, spicekit.read_wrdata(corner.dir / f"{run['name']}.txt", names))
    if stalled:
        waves.update(simulate(corner, stalled, name + "_fine", replica))
    return waves


def period(corner, wave):
    """Mean period over PERIODS cycles after the first rising edge, or None."""
    edges = crossings(wave["time"], wave["fb"], corner.vdd / 2, "rise")[1:]
    if edges.size < PERIODS + 1:
        return None, edges
    edges = edges[-(PERIODS + 1):]
    return (edges[-1] - edges[0]) / PERIODS, edges


def sweep(corner, runs, name, replica=False):
    """Periods of every run, rerunning short ones once with a longer transient."""
    results, retry = {}, []
    for run_name, (end, wave) in simulate(corner, runs, name, replica).items():
        value, edges = period(corner, wave)
        if value is None:
            retry.append((run_name, end, edges))
        else:
            results[run_name] = (value, wave)
    if retry:
        by_name = {run["name"]: run for run in runs}
        again = []
        for run_name, end, edges in retry:
            guess = np.diff(edges).max() if edges.size >= 2 else end
            again.append(dict(by_name[run_name], tstop=max(2 * end, (PERIODS + 3) * 1.3 * guess)))
        for run_name, (end, wave) in simulate(corner, again, name + "_retry", replica).items():
            value, _ = period(corner, wave)
            if value is None:
                raise spicekit.BenchError(f"{run_name}: fewer than {PERIODS} periods by {end:.3g} s")
            results[run_name] = (value, wave)
    return results


def main():
    corner = spicekit.Corner()
    corner.dir.mkdir(parents=True, exist_ok=True)
    spicekit.kit_schematics(["INVx1_ASAP7_75t_L"], corner.dir / "kit.sp")
    vdd = corner.vdd

    # band sweep, one deck per control voltage
    freq = np.zeros((64, len(FRACTIONS)))
    for j, fraction in enumerate(FRACTIONS):
        runs = [dict(name=f"c{code}_v{j}", code=code, vctrl=fraction * vdd) for code in CODES]
        results = sweep(corner, runs, f"line_v{j}")
        for code in CODES:
            freq[code, j] = 1 / results[f"c{code}_v{j}"][0]
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        spicekit.fail("a band frequency could not be measured")

    slow, mid, fast = freq[:, 0], freq[:, 1], freq[:, 2]
    step = mid[:-1] - mid[1:]
    overlap = fast[1:] - slow[:-1]
    reversals = int(np.sum(step <= 0))
    ratios = np.where(step > 0, overlap / np.where(step > 0, step, 1), -np.inf)
    local = np.maximum(np.r_[step, step[-1]], np.r_[step[0], step])
    fine = (fast - slow) / np.where(local > 0, local, np.nan)

    # the band that reaches 4 GHz nearest mid-rail
    best = None
    for code in CODES:
        if slow[code] <= TARGET <= fast[code]:
            volts = np.array(FRACTIONS) * vdd
            vctrl = float(np.interp(TARGET, freq[code], volts))
            if best is None or abs(vctrl - 0.5 * vdd) < abs(best[1] - 0.5 * vdd):
                best = (code, vctrl)
    if best is None:
        spicekit.fail("no band reaches 4 GHz inside the control window")
    code4, vctrl4 = best

    # gain, supply sensitivity and currents at that point
    dv, dsupply = 0.01 * vdd, 0.02 * vdd
    runs = [dict(name="g_mid", code=code4, vctrl=vctrl4),
            dict(name="g_low", code=code4, vctrl=vctrl4 - dv),
            dict(name="g_high", code=code4, vctrl=vctrl4 + dv),
            dict(name="s_low", code=code4, vctrl=vctrl4, vdd=vdd - dsupply),
            dict(name="s_high", code=code4, vctrl=vctrl4, vdd=vdd + dsupply)]
    point = sweep(corner, runs, "line_gain", replica=True)
    t_mid, wave = point["g_mid"]
    krel = abs(point["g_high"][0] - point["g_low"][0]) / (2 * dv * t_mid)
    supply = (point["s_high"][0] - point["s_low"][0]) / (2 * dsupply * t_mid)

    _, edges = period(corner, wave)
    window = (wave["time"] >= edges[0]) & (wave["time"] <= edges[-1])

    def mean(name):
        return float(np.trapezoid(-wave[name][window], wave["time"][window]) / (edges[-1] - edges[0]))

    figures = {
        "f_lowest_ghz": freq.min() / 1e9,
        "f_highest_ghz": freq.max() / 1e9,
        "overlap_steps": float(ratios.min()),
        "reversals": reversals,
        "mid_code0_ghz": mid[0] / 1e9,
        "mid_code63_ghz": mid[63] / 1e9,
        "fine_steps": float(np.nanmin(fine)) if np.any(np.isfinite(fine)) else -1.0,
        "fine_pct_min": float(np.min((fast - slow) / mid)) * 100,
        "band_4ghz": code4,
        "vctrl_4ghz_v": vctrl4,
        "f_check_4ghz_ghz": 1 / t_mid / 1e9,
        "krel_per_v": krel,
        "supply_sens_per_v": supply,
        "ring_current_ua": mean("iline") * 1e6,
        "vi_current_ua": mean("ibias") * 1e6,
        "icp_ua": mean("ipump") * 1e6,
        "starve_p_ua": abs(float(np.mean(wave["irep_p"][window]))) * 1e6,
        "starve_n_ua": abs(float(np.mean(wave["irep_n"][window]))) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # table for the notes
    with open(corner.dir / "line_bands.txt", "w") as table:
        table.write("code f_0.3vdd f_0.5vdd f_0.7vdd (GHz)\n")
        for code in CODES:
            table.write(f"{code} {slow[code]/1e9:.4f} {mid[code]/1e9:.4f} {fast[code]/1e9:.4f}\n")


if __name__ == "__main__":
    try:
        main()
    except (spicekit.BenchError, ValueError, OSError) as error:
        spicekit.fail(str(error))
