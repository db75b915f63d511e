#!/usr/bin/env python3
"""Free-running delay line at one corner: band plan, carries, fine range, gain and supply sensitivity."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
from measure import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LINE = ROOT / "spice" / "sia_line.sp"

# The pump holds vctrl between 0.3 and 0.7 vdd, so the bands are judged there.
FRACTIONS = (0.3, 0.5, 0.7)

# Every pair whose step can bind the overlap: the first step of each bit, which
# is also the first occurrence of each carry. A later occurrence of the same carry
# moves the same capacitance at a longer period and a wider fine range.
PAIRS = ((0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32))
CODES = sorted({code for pair in PAIRS for code in pair} | {63})

SETTLE = 2          # periods dropped while the floating switch nodes settle
PERIODS = 4         # periods averaged
POINTS = 100        # time steps per period
MAX_STEP = 4e-12    # trap steps of 6 ps and more abort in the slow bands
TARGET = 4.0e9
COUNT_WINDOW = 32e-9    # the search counts ring/16 over 256 reference cycles
FIRST_GUESS = 0.15e-9


def deck(corner, run):
    """One free-running transient of the line at one code, control voltage and supply."""
    bits = " ".join(f"b{i}={run['code'] >> i & 1}" for i in range(6))
    drivers = "\n".join(f"Vb{i} b{i}_in 0 {{vdd*(1-b{i})}}\n"
                        f"Xdb{i} vss vkit b{i}_in b{i} INVx1_ASAP7_75t_L" for i in range(6))
    probes = "v(fb) i(vpump)" if run.get("currents") else "v(fb)"
    return f"""* delay line, free running at code {run['code']}
{corner.includes().rstrip()}
.include {LINE}
.include kit.sp
.param supply={run.get('vdd', corner.vdd):.6g} control={run['vctrl']:.6g} {bits}

* supplies: ring, bias and pump diode move together, the kit drivers stay put
Vline vline 0 {{supply}}
Vbias vbias 0 {{supply}}
Vpump vpump 0 {{supply}}
Vkit vkit 0 {{vdd}}
Vss vss 0 0

* control voltage through the pump's stand-in resistance, on the loop filter's 100 fF
Vctrl vsource 0 {{control}}
Rctrl vsource vctrl 1k
Cfilter vctrl 0 {{100f*cap_scale}}

* logic inputs through kit inverters, each source the complement of its net
Ven en_in 0 0
Xden vss vkit en_in en INVx1_ASAP7_75t_L
Vsel sel_in 0 {{vdd}}
Xdsel vss vkit sel_in sel INVx1_ASAP7_75t_L
Vselb selb_in 0 0
Xdselb vss vkit selb_in selb INVx1_ASAP7_75t_L
Vref ref_in 0 {{vdd}}
Xdref vss vkit ref_in ref INVx1_ASAP7_75t_L
{drivers}

* line, bias and the pump's bias diode
Xline ref sel selb out s1 s2 s3 fb vbp vbn b0 b1 b2 b3 b4 b5 vline vss sia_line
Xvi vctrl en vbp vbn icp vbias vss sia_vi
Npump icp icp vpump vpump pmos_lvt l=40n nfin=6 asej={{jarea(6)}} adej={{jarea(6)}} psej={{jperim(6)}} pdej={{jperim(6)}}

* next stages: counter clock on out, prescaler on s2, detector and buffer on fb
Xload_ctr vss vkit out load_ctr INVx1_ASAP7_75t_L
Xload_presc vss vkit s2 load_presc INVx1_ASAP7_75t_L
Xload_pfd vss vkit fb load_pfd INVx1_ASAP7_75t_L
Xload_buf vss vkit fb load_buf INVx1_ASAP7_75t_L

.ic v(out)=0 v(s1)={{vdd}} v(s2)=0 v(s3)={{vdd}} v(fb)=0
.options method=trap abstol=1e-10

.control
tran {run['tmax']:.4g} {run['tstop']:.4g} 0 {run['tmax']:.4g}
wrdata {run['name']}.txt {probes}
{spicekit.end_marker().rstrip()}
quit
.endc
.end
"""


def period(t, v, level, settle=SETTLE, periods=PERIODS):
    """Mean period over the last `periods` cycles, after at least `settle` cycles."""
    edges = crossings(t, v, level, "rise")
    if edges.size < settle + periods + 1:
        raise ValueError(f"{edges.size} rising edges, {settle + periods + 1} needed")
    edges = edges[-(periods + 1):]
    return float((edges[-1] - edges[0]) / periods)


def simulate(corner, run):
    """Period and waveform of one run at a step of a hundredth of its period.

    A run is repeated from its measured period when it held too few cycles or
    came out so much faster than its guess that the step was too coarse, and
    at half the step when the solver gives up on a step."""
    guess, halving = run["guess"], 1
    for _ in range(4):
        # rounded as the deck prints them, so the end check compares like with like
        settings = dict(run, tmax=float(f"{min(guess / POINTS, MAX_STEP) / halving:.4g}"),
                        tstop=float(f"{50e-12 + (SETTLE + PERIODS + 1.5) * guess * 1.05:.4g}"))
        try:
            spicekit.run(deck(corner, settings), corner.dir, run["name"], tstop=settings["tstop"])
        except spicekit.BenchError as error:
            if not error.stalled or halving > 2:
                raise
            halving *= 2
            continue
        names = ["fb", "ipump"] if run.get("currents") else ["fb"]
        wave = spicekit.read_wrdata(corner.dir / f"{run['name']}.txt", names)
        edges = crossings(wave["time"], wave["fb"], corner.vdd / 2, "rise")
        if edges.size >= SETTLE + PERIODS + 1:
            value = period(wave["time"], wave["fb"], corner.vdd / 2)
            if value >= 0.85 * guess:
                return value, wave
            guess = value
        elif edges.size >= 3:
            guess = float(np.diff(edges[1:]).mean())
        else:
            guess *= 2
    raise spicekit.BenchError(f"{run['name']}: no steady period after four runs")


def pump_current(wave):
    """Mean current into the pump's bias diode over the second half of a run."""
    late = wave["time"] > wave["time"][-1] / 2
    return float(-np.mean(wave["ipump"][late]))


def band_figures(codes, slow, mid, fast):
    """Overlap, steps, fine range and band plan from the periods at the measured codes.

    slow, mid and fast are periods at 0.3, 0.5 and 0.7 vdd, indexed like codes."""
    codes = list(codes)
    slow, mid, fast = (np.asarray(x, dtype=float) for x in (slow, mid, fast))
    if not (slow.shape == mid.shape == fast.shape == (len(codes),)):
        raise ValueError("one period per code and control voltage is needed")
    if not np.all(np.isfinite(slow * mid * fast)) or np.any(np.r_[slow, mid, fast] <= 0):
        raise ValueError("periods must be positive and finite")
    if 0 not in codes or 63 not in codes:
        raise ValueError("codes 0 and 63 are needed")
    index = {code: i for i, code in enumerate(codes)}

    mean_step = (mid[index[63]] - mid[index[0]]) / 63
    fine = (1 / fast - 1 / slow) * mid
    overlap, steps, margin = {}, {}, {}
    for low, high in PAIRS:
        i, j = index[low], index[high]
        step = 1 / mid[i] - 1 / mid[j]
        if step <= 0:
            raise ValueError(f"code {high} is not slower than code {low} at mid-rail")
        overlap[(low, high)] = (1 / fast[j] - 1 / slow[i]) / step
        steps[(low, high)] = (mid[j] - mid[i]) / mean_step

        # a search may end one band and one count away, so the fine range must span twice that
        for k in (i, j):
            reach = step * mid[k] + mid[k] / COUNT_WINDOW
            margin[codes[k]] = min(margin.get(codes[k], np.inf), fine[k] / (2 * reach))
    fine = fine * 100
    return {
        "f_lowest_ghz": 1 / slow.max() / 1e9,
        "f_highest_ghz": 1 / fast.min() / 1e9,
        "overlap_steps": min(overlap.values()),
        "overlap_pair": min(overlap, key=overlap.get),
        "step_ratio_min": min(steps.values()),
        "step_ratio_max": max(steps.values()),
        "fine_pct_min": float(fine.min()),
        "fine_code": codes[int(np.argmin(fine))],
        "fine_margin": min(margin.values()),
        "fine_margin_code": min(margin, key=margin.get),
        "overlaps": overlap,
        "steps": steps,
        "fine": fine,
    }


def lock_vctrl(volts, freqs, target):
    """Control voltage at which a band reaches `target`, from three points, or None outside."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.shape != (3,) or freqs.shape != (3,):
        raise ValueError("three control voltages and frequencies are needed")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise ValueError("frequency must rise with the control voltage")
    if not freqs[0] <= target <= freqs[-1]:
        return None
    curve = np.polynomial.Polynomial.fit(freqs, volts, 2)
    return float(curve(target))


def sensitivity(t_low, t_high, delta, t_mid):
    """(dT/T)/dx from two periods taken delta apart on either side of the mid point."""
    if delta <= 0 or t_mid <= 0:
        raise ValueError("step and period must be positive")
    return (t_high - t_low) / (2 * delta * t_mid)


def main():
    corner = spicekit.Corner()
    corner.dir.mkdir(parents=True, exist_ok=True)
    spicekit.kit_schematics(["INVx1_ASAP7_75t_L"], corner.dir / "kit.sp")
    vdd = corner.vdd
    volts = [fraction * vdd for fraction in FRACTIONS]

    # mid-rail periods, each run sized from a straight line through the earlier codes
    mid = {}
    for code in CODES:
        if len(mid) < 2:
            guess = mid.get(0, FIRST_GUESS) if code else FIRST_GUESS
        else:
            known = sorted(mid)
            slope = (mid[known[-1]] - mid[known[0]]) / (known[-1] - known[0])
            guess = mid[known[-1]] + (code - known[-1]) * slope
        mid[code], _ = simulate(corner, dict(name=f"c{code}_mid", code=code, vctrl=volts[1], guess=guess))

    # compliance ends
    slow, fast = {}, {}
    for code in CODES:
        slow[code], _ = simulate(corner, dict(name=f"c{code}_low", code=code, vctrl=volts[0],
                                              guess=mid[code] * 1.15))
        fast[code], _ = simulate(corner, dict(name=f"c{code}_high", code=code, vctrl=volts[2],
                                              guess=mid[code]))
    bands = band_figures(CODES, [slow[c] for c in CODES], [mid[c] for c in CODES],
                         [fast[c] for c in CODES])

    # the band that reaches 4 GHz nearest mid-rail, starting from the straight line in code
    slope = (mid[63] - mid[0]) / 63
    code4 = int(np.clip(round((1 / TARGET - mid[0]) / slope), 0, 63))
    tried = {}
    while code4 not in tried and 0 <= code4 <= 63 and len(tried) < 4:
        runs = [simulate(corner, dict(name=f"lock_c{code4}_v{j}", code=code4, vctrl=volt, currents=True,
                                      guess=(1.15 if j == 0 else 1.0) / TARGET))
                for j, volt in enumerate(volts)]
        tried[code4] = ([value for value, _ in runs], [pump_current(wave) for _, wave in runs])
        periods = tried[code4][0]
        if 1 / periods[-1] < TARGET or periods[1] - 1 / TARGET > 0.6 * slope:
            code4 -= 1
        elif 1 / periods[0] > TARGET or 1 / TARGET - periods[1] > 0.6 * slope:
            code4 += 1
    reachable = [code for code in tried
                 if lock_vctrl(volts, 1 / np.array(tried[code][0]), TARGET) is not None]
    if not reachable:
        spicekit.fail(f"no band reaches 4 GHz inside the control window (codes tried: {sorted(tried)})")
    code4 = min(reachable, key=lambda code: abs(tried[code][0][1] - 1 / TARGET))
    periods, icp_window = tried[code4]
    curve = 1 / np.array(periods)

    # gain at the 4 GHz lock point and at the two lock points a search can leave in this
    # band, one step and one count either side of its mid-rail frequency
    reach = slope / periods[1] + periods[1] / COUNT_WINDOW
    points = {"lock": lock_vctrl(volts, curve, TARGET)}
    for name, factor in (("slow", 1 - reach), ("fast", 1 + reach)):
        volt = lock_vctrl(volts, curve, curve[1] * factor)
        points[name] = volt if volt is not None else (volts[0] if factor < 1 else volts[-1])
    dv, dsupply = 0.01 * vdd, 0.02 * vdd
    gain = {}
    for name, volt in points.items():
        centre, wave = simulate(corner, dict(name=f"{name}_mid", code=code4, vctrl=volt,
                                             guess=periods[1], currents=True))
        low, _ = simulate(corner, dict(name=f"{name}_low", code=code4, vctrl=volt - dv, guess=periods[1]))
        high, _ = simulate(corner, dict(name=f"{name}_high", code=code4, vctrl=volt + dv, guess=periods[1]))
        gain[name] = (centre, -sensitivity(low, high, dv, centre), pump_current(wave))

    # supply sensitivity at the lock point
    t_lock = gain["lock"][0]
    supply_low, _ = simulate(corner, dict(name="supply_low", code=code4, vctrl=points["lock"],
                                          vdd=vdd - dsupply, guess=t_lock))
    supply_high, _ = simulate(corner, dict(name="supply_high", code=code4, vctrl=points["lock"],
                                           vdd=vdd + dsupply, guess=t_lock))
    supply = sensitivity(supply_low, supply_high, dsupply, t_lock)
    products = [krel * icp for _, krel, icp in gain.values()]

    figures = {
        "f_lowest_ghz": bands["f_lowest_ghz"],
        "f_highest_ghz": bands["f_highest_ghz"],
        "overlap_steps": bands["overlap_steps"],
        "overlap_pair_low_code": bands["overlap_pair"][0],
        "step_ratio_min": bands["step_ratio_min"],
        "step_ratio_max": bands["step_ratio_max"],
        "mid_code0_ghz": 1 / mid[0] / 1e9,
        "mid_code63_ghz": 1 / mid[63] / 1e9,
        "low_code0_ghz": 1 / slow[0] / 1e9,
        "high_code0_ghz": 1 / fast[0] / 1e9,
        "low_code63_ghz": 1 / slow[63] / 1e9,
        "high_code63_ghz": 1 / fast[63] / 1e9,
        "fine_pct_min": bands["fine_pct_min"],
        "fine_code": bands["fine_code"],
        "fine_margin": bands["fine_margin"],
        "fine_margin_code": bands["fine_margin_code"],
        "band_4ghz": code4,
        "vctrl_4ghz_v": points["lock"],
        "f_check_4ghz_ghz": 1 / t_lock / 1e9,
        "krel_per_v": gain["lock"][1],
        "icp_lock_ua": gain["lock"][2] * 1e6,
        "vctrl_slow_lock_v": points["slow"],
        "krel_slow_lock_per_v": gain["slow"][1],
        "icp_slow_lock_ua": gain["slow"][2] * 1e6,
        "vctrl_fast_lock_v": points["fast"],
        "krel_fast_lock_per_v": gain["fast"][1],
        "icp_fast_lock_ua": gain["fast"][2] * 1e6,
        "gain_spread": max(products) / min(products),
        "icp_low_ua": icp_window[0] * 1e6,
        "icp_mid_ua": icp_window[1] * 1e6,
        "icp_high_ua": icp_window[2] * 1e6,
        "supply_sens_per_v": supply,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # table for the notes
    with open(corner.dir / "line_bands.txt", "w") as table:
        table.write("code f_0.3vdd f_0.5vdd f_0.7vdd (GHz) fine (%)\n")
        for i, code in enumerate(CODES):
            table.write(f"{code} {1 / slow[code] / 1e9:.4f} {1 / mid[code] / 1e9:.4f} "
                        f"{1 / fast[code] / 1e9:.4f} {bands['fine'][i]:.2f}\n")
        table.write("pair overlap (steps) step (mean steps)\n")
        for pair in PAIRS:
            table.write(f"{pair[0]}-{pair[1]} {bands['overlaps'][pair]:.3f} {bands['steps'][pair]:.3f}\n")


if __name__ == "__main__":
    try:
        main()
    except (spicekit.BenchError, ValueError, OSError) as error:
        spicekit.fail(str(error))
