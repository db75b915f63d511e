"""The ring with its select counter and drivers: free-running periods, band and vctrl for a
ring period, and injection runs started from park."""

import sys
from pathlib import Path

import numpy as np

import measure
import spicekit

ROOT = Path(__file__).resolve().parent.parent
T_REF = 2e-9
KIT = ["BUFx2_ASAP7_75t_L", "INVx1_ASAP7_75t_L"]
STEP = 3e-12
# after a stalled run: a finer step with tighter Newton tolerances, then a finer one still
RETRIES = [(2e-12, "reltol=5e-4 vntol=1e-7"), (1.5e-12, "reltol=5e-4 vntol=1e-7")]
WINDOW = (0.3, 0.7)
# The op-amp V-I starts from zero under uic and needs time to bring the stage current to its
# level, so rings are timed after it and park is held through it. A free-running ring in band 12
# at mid-rail settled within 0.9 ns at tt, 0.6 ns at ff and 1.4 ns at ss, and an earlier one at
# ss took 1.8 ns (337, 314, 275, 247, 236 then 234 ps a period). A corner without a figure takes
# the longest.
VI_SETTLE = {"tt": 1.4e-9, "ff": 1.2e-9, "ss": 2.2e-9}
RING_RUN = 0.9e-9
SWEEP_RUN = 1.65e-9
PARK_MARGIN = 0.05e-9
LEAD = max(VI_SETTLE.values()) + PARK_MARGIN
# The reference reaches the mux and the counter through two ring stages (sia_refline), about
# 45 ps after its kit buffer at tt and 60 ps at ss in the 4 GHz band, so every run ends later.
SHAPE_ALLOWANCE = 0.1e-9
TAIL = 0.1e-9 + SHAPE_ALLOWANCE

# Node levels (fractions of vdd) that start sia_ctr parked: hold set, inject clear, the
# counter at its park state 0001, sel high and the timer charged.
PARKED = {
    "xctr.pk_m": 1, "xctr.pk_mn": 0, "xctr.hold_n": 0, "xctr.hold": 1,
    "xctr.ij_m": 0, "xctr.ij_mn": 1, "xctr.injr_n": 1, "xctr.injr": 0, "xctr.run": 0,
    "xctr.holdr": 1, "xctr.holdr_n": 0, "xctr.en_x": 0, "xctr.en_y": 1, "pfd_en": 0,
    "sel": 1, "selb": 0, "xctr.c": 1, "xctr.timeout": 0, "xctr.timeout_n": 1,
    "xctr.z0": 1, "xctr.z1": 1, "xctr.z2": 1, "xctr.z3": 1, "xctr.q0": 0, "xctr.q1": 0,
    "xctr.q3_n": 0, "xctr.arm": 0,
}


def counter_phase(ref_high):
    """The counter's clock and dynamic nodes for the park state at the start of a run.

    In park clk is the reference inverted. With ref high the flops evaluate and each stage-2
    node is the complement of its output; with ref low they precharge and their first
    stages hold the cleared inputs. Without these a clock edge at the first step can load
    the flops before run has cleared them."""
    if ref_high:
        return {"xctr.clk_n": 1, "xctr.y0": 0, "xctr.y1": 0, "xctr.y2": 0, "xctr.y3": 0, "xctr.ya": 1}
    return {"xctr.clk_n": 0, "xctr.y0": 1, "xctr.y1": 1, "xctr.y2": 1, "xctr.y3": 1, "xctr.ya": 1,
            "xctr.x0": 1, "xctr.x1": 1, "xctr.x2": 1, "xctr.x3": 1, "xctr.xa": 0}


def vi_settle(corner_name):
    return VI_SETTLE.get(corner_name, max(VI_SETTLE.values()))


def bits(code):
    return ["hi" if code >> i & 1 else "lo" for i in range(6)]


class Rig:
    """Decks and runs at one corner."""

    def __init__(self, corner, step=STEP, cells=None):
        self.corner = corner
        self.step = step
        self.cells = cells or corner.netlist
        self.kit = spicekit.kit_schematics(KIT, corner.dir / "kit.sp")
        self.vdd = corner.vdd
        self.settle = vi_settle(corner.name)
        self.lead = self.settle + PARK_MARGIN
        self.ring_stop = self.settle + RING_RUN
        self.sweep_stop = self.settle + SWEEP_RUN

    def _head(self, title, options=""):
        return [
            f"* {title}",
            f".include {self.corner.header}",
            f".include {self.cells}",
            f".include {self.kit}",
            f".include {ROOT / 'spice' / 'sia_line.sp'}",
            f".options method=trap klu abstol=1e-10 {options}".rstrip(),
            "",
            "* supplies: blocks on vdd, bench drivers and loads on vaid",
            "Vdd vdd 0 {vdd}",
            "Vaid vaid 0 {vdd}",
            "",
            "* static bits through kit inverters",
            "Vhi_in hi_in 0 0",
            "Xhi 0 vaid hi_in hi INVx1_ASAP7_75t_L",
            "Vlo_in lo_in 0 {vdd}",
            "Xlo 0 vaid lo_in lo INVx1_ASAP7_75t_L",
        ]

    def _simulate(self, make, name, stop):
        """Run a deck made by make(name, step, options), again with the retries if the solver stalls."""
        attempts = [(name, self.step, "")] + [(f"{name}_retry{k}", step, options)
                                              for k, (step, options) in enumerate(RETRIES, 1)]
        for (label, step, options), after in zip(attempts, attempts[1:] + [None]):
            try:
                spicekit.run(make(label, step, options), self.corner.dir, label, tstop=stop)
                return label
            except spicekit.BenchError:
                log = self.corner.dir / f"{label}.log"
                text = log.read_text(errors="replace") if log.exists() else ""
                if after is None or "timestep too small" not in text.lower():
                    raise
                print(f"# {label}: the solver stalled, run again at {after[1] * 1e12:g} ps with {after[2]}",
                      file=sys.stderr)

    def _tran(self, stop, probes, name, step):
        vectors = " ".join(f"v({p})" for p in probes)
        return [
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
            f".save {vectors}",
            ".control",
            "run",
            spicekit.end_marker().rstrip(),
            f"wrdata {name}.dat {vectors}",
            ".endc",
            ".end",
            "",
        ]

    def ring_deck(self, points, name, stop, step=STEP, options=""):
        """Free-running rings, one per (code, vctrl), with the loads of the loop but no counter."""
        vdd = self.vdd
        lines = self._head(f"Siatick free-running rings, {self.corner.name}", options)
        ics = []
        for i, (code, vctrl) in enumerate(points):
            lines += [
                "",
                f"* ring {i}: band {code}, vctrl {vctrl:.4f} V through the preset impedance",
                f"Vc{i} vc{i} 0 {vctrl:.6f}",
                f"Rc{i} vc{i} vctrl{i} {{25k*res_scale}}",
                f"Cf{i} vctrl{i} 0 {{100f*cap_scale}}",
                f"Xline{i} lo lo hi out{i} s1_{i} s2_{i} s3_{i} fb{i} vbp{i} vbn{i} {' '.join(bits(code))} vdd 0 sia_line",
                f"Xvi{i} vctrl{i} hi vbp{i} vbn{i} icp{i} vdd 0 sia_vi",
                f"Nicp{i} icp{i} icp{i} vdd vdd pmos_lvt l=20n nfin=4 asej={{jarea(4)}} adej={{jarea(4)}} psej={{jperim(4)}} pdej={{jperim(4)}}",
                f"Xdet{i} 0 vaid fb{i} det{i} INVx1_ASAP7_75t_L",
                f"Xbuf{i} 0 vaid fb{i} buf{i} INVx1_ASAP7_75t_L",
                f"Xpre{i} 0 vaid s2_{i} pre{i} INVx1_ASAP7_75t_L",
            ]
            ics += [f"v(out{i})=0", f"v(s1_{i})={vdd}", f"v(s2_{i})=0", f"v(s3_{i})={vdd}",
                    f"v(fb{i})=0", f"v(vctrl{i})={vctrl:.6f}"]
        lines += ["", ".ic " + " ".join(ics) + f" v(hi)={vdd}"]
        lines += self._tran(stop, [f"fb{i}" for i in range(len(points))], name, step)
        return "\n".join(lines)

    def ring_periods(self, points, name, stop=None):
        """Mean fb period of each free-running ring, NaN for a ring too slow for the run."""
        points = list(points)
        stop = stop or self.ring_stop
        probes = [f"fb{i}" for i in range(len(points))]
        done = self._simulate(lambda label, step, options: self.ring_deck(points, label, stop, step, options),
                              name, stop)
        wave = spicekit.read_wrdata(self.corner.dir / f"{done}.dat", probes)
        keep = wave["time"] > self.settle
        periods = []
        for probe, (code, vctrl) in zip(probes, points):
            rises = measure.crossings(wave["time"][keep], wave[probe][keep], self.vdd / 2, "rise")
            periods.append(float(np.diff(rises).mean()) if rises.size >= 3 else np.nan)
        return periods

    def injection_deck(self, name, code, vctrl, ratio, arrival, windows, lost_span=0.0,
                       probes=("ref", "fb", "sel", "pfd_en"), late=0.0, step=STEP, options="",
                       supply=None, hold=None, initial=None):
        """Parked ring released by park and inject arriving `arrival` after a reference rise.

        The run ends just after the last of `windows` comparisons, later by `late` for a ring
        whose edge comes after the reference; with `lost_span` the reference has no rising
        edge after that window and the run goes on for that long after its last one. `supply`,
        when given, holds the deck lines that drive the blocks' vdd in place of the ideal source,
        and `hold` the lines from vc to vctrl in place of the preset impedance and its capacitor.
        `initial` maps further nodes to their starting voltages."""
        vdd = self.vdd
        plan = schedule(arrival, windows, lost_span, late, self.lead)
        r = ratio - 6
        ref_high = plan["ref_high_at_start"]
        lines = self._head(f"Siatick {name}, {self.corner.name}, N = {ratio}, band {code}, vctrl {vctrl:.4f} V",
                           options)
        if supply is not None:
            lines[lines.index("Vdd vdd 0 {vdd}")] = "\n".join(supply)
        lines += [
            "",
            "* reference, park and inject through kit buffers with 15 ps edges",
            f"Vref ref_in 0 pwl({plan['ref_pwl']})",
            "Xref 0 vaid ref_in ref_raw BUFx2_ASAP7_75t_L",
            f"Vpark park_in 0 pwl(0 {{vdd}} {self.lead:.4g} {{vdd}} {self.lead + 15e-12:.4g} 0)",
            "Xpark 0 vaid park_in park BUFx2_ASAP7_75t_L",
            f"Vinject inject_in 0 pwl(0 0 {self.lead:.4g} 0 {self.lead + 15e-12:.4g} {{vdd}})",
            "Xinject 0 vaid inject_in inject BUFx2_ASAP7_75t_L",
            "",
            "* vctrl held through a resistor, the filter capacitor on it",
            f"Vc vc 0 {vctrl:.6f}",
            *(hold if hold is not None else ["Rc vc vctrl {25k*res_scale}", "Cf vctrl 0 {100f*cap_scale}"]),
            "",
            "* ring, reference stages, bias and select counter",
            f"Xline ref sel selb out s1 s2 s3 fb vbp vbn {' '.join(bits(code))} vdd 0 sia_line",
            f"Xrefline ref_raw ref vbp vbn {' '.join(bits(code))} vdd 0 sia_refline",
            "Xvi vctrl hi vbp vbn icp vdd 0 sia_vi",
            f"Xctr out ref fb park inject {'hi' if r & 1 else 'lo'} {'hi' if r >> 1 else 'lo'} sel selb pfd_en vdd 0 sia_ctr",
            "",
            "* loads: pump mirror, detector pins, output buffer and prescaler inputs",
            "Nicp icp icp vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}",
            "Xdet 0 vaid fb det INVx1_ASAP7_75t_L",
            "Xdetref 0 vaid ref detref INVx1_ASAP7_75t_L",
            "Xbuf 0 vaid fb buf INVx1_ASAP7_75t_L",
            "Xpre 0 vaid s2 pre INVx1_ASAP7_75t_L",
            "Xdsel 0 vaid sel dsel INVx1_ASAP7_75t_L",
            "Xden 0 vaid pfd_en den INVx1_ASAP7_75t_L",
        ]
        ring = {"out": 0, "s1": 1, "s2": 0, "s3": 1, "fb": 0} if ref_high else \
               {"out": 1, "s1": 0, "s2": 1, "s3": 0, "fb": 1}
        drivers = {"ref_raw": int(ref_high), "xref.an": 1 - int(ref_high), "xrefline.ref_n": 1 - int(ref_high),
                   "ref": int(ref_high), "park": 1, "hi": 1}
        levels = {**PARKED, **counter_phase(ref_high), **ring, **drivers, "xctr.fb_n": 1 - ring["fb"]}
        ics = [f"v({node})={level * vdd:.4f}" for node, level in levels.items()]
        ics += [f"v({node})={volts:.6f}" for node, volts in (initial or {}).items()]
        lines += ["", ".ic " + " ".join(ics) + f" v(vctrl)={vctrl:.6f}"]
        lines += self._tran(plan["stop"], list(probes), name, step)
        return "\n".join(lines), plan

    def inject(self, name, code, vctrl, ratio, arrival, windows, lost_span=0.0,
               probes=("ref", "fb", "sel", "pfd_en"), late=0.0, supply=None, hold=None, initial=None):
        def make(label, step, options):
            return self.injection_deck(label, code, vctrl, ratio, arrival, windows, lost_span, probes,
                                       late, step, options, supply, hold, initial)[0]

        plan = schedule(arrival, windows, lost_span, late, self.lead)
        done = self._simulate(make, name, plan["stop"])
        wave = spicekit.read_wrdata(self.corner.dir / f"{done}.dat", list(probes))
        return wave, plan


def schedule(arrival, windows, lost_span=0.0, late=0.0, lead=LEAD):
    """Reference waveform and stop time for park and inject arriving at `lead`.

    The reference rises `arrival` after one of its edges, so park is retimed on the next
    falling edge and the first injected edge is the rising edge after that."""
    if not 0 <= arrival < T_REF:
        raise ValueError(f"arrival must lie in one reference period, not {arrival!r}")
    if windows < 1:
        raise ValueError("at least one comparison window is needed")
    half = T_REF / 2
    rise_before = lead - arrival
    fall = rise_before + half
    if fall <= lead:
        fall += T_REF
    first = fall + half
    last = first + windows * T_REF
    stop = last + TAIL + max(late, 0.0) if lost_span <= 0 else last + lost_span + TAIL
    rises = [rise_before + k * T_REF for k in range(-1, 2 + windows + 1)]
    rises = [t for t in rises if t <= last + 1e-15]
    points = []
    edge = 15e-12
    level_at_start = any(t <= 0 < t + half for t in rises)
    points.append(f"0 {'{vdd}' if level_at_start else '0'}")
    for t in rises:
        for at, low, high in ((t, 0, 1), (t + half, 1, 0)):
            if at <= 0:
                continue
            if at < edge:
                raise ValueError("a reference edge falls on the start of the run")
            points.append(f"{at - edge / 2:.6g} {'{vdd}' if low else '0'}")
            points.append(f"{at + edge / 2:.6g} {'{vdd}' if high else '0'}")
    return {"ref_pwl": " ".join(points), "ref_high_at_start": level_at_start, "first": first,
            "last": last, "stop": stop, "ref_stop": last + half}


class Tuning:
    """Band codes and vctrl that set the free-running ring period, from batches of rings."""

    def __init__(self, rig):
        self.rig = rig
        self.vdd = rig.vdd
        self.mid = 0.5 * rig.vdd
        self.known = {}
        self.batches = 0

    def measure(self, points, stop=None, slow_ok=False):
        """Periods at (code, vctrl) points. A ring too slow for the run is run again for twice as
        long, and is an error after that unless slow_ok."""
        stop = stop or self.rig.ring_stop
        points = [(int(code), round(float(v), 6)) for code, v in points]
        new = [p for p in dict.fromkeys(points)
               if p not in self.known or not (slow_ok or np.isfinite(self.known[p]))]
        for length in (stop, 2 * stop):
            if not new:
                break
            self.batches += 1
            for point, period in zip(new, self.rig.ring_periods(new, f"rings{self.batches}", length)):
                self.known[point] = period
            if slow_ok:
                break
            new = [p for p in new if not np.isfinite(self.known[p])]
        for point in new:
            if not slow_ok and not np.isfinite(self.known[point]):
                raise spicekit.BenchError(f"band {point[0]} at {point[1]:.4f} V is too slow for a "
                                          f"{2 * stop * 1e9:.2f} ns ring run")
        return [self.known[p] for p in points]

    def mid_periods(self):
        """Bands measured at mid-rail and their periods, rings too slow to measure left out."""
        codes = sorted(code for code, v in self.known
                       if v == round(self.mid, 6) and np.isfinite(self.known[(code, v)]))
        return codes, np.array([self.known[(c, round(self.mid, 6))] for c in codes])

    def code_for(self, period):
        """Measured or interpolated band whose mid-rail period is nearest."""
        codes, periods = self.mid_periods()
        if len(codes) < 2:
            raise spicekit.BenchError("fewer than two bands could be measured at mid-rail")
        if np.any(np.diff(periods) <= 0):
            raise spicekit.BenchError("mid-rail ring period does not rise with the band code")
        # beyond the bands measured, extend the nearest pair
        if period > periods[-1]:
            code = codes[-1] + (period - periods[-1]) * (codes[-1] - codes[-2]) / (periods[-1] - periods[-2])
        elif period < periods[0]:
            code = codes[0] - (periods[0] - period) * (codes[1] - codes[0]) / (periods[1] - periods[0])
        else:
            code = float(np.interp(period, periods, codes))
        return int(np.clip(round(code), 0, 63))

    def slope(self, code):
        """Relative period change per volt of vctrl at a band, from mid-rail and 0.1 vdd above."""
        upper = round(self.mid + 0.1 * self.vdd, 6)
        t_mid, t_up = self.measure([(code, self.mid), (code, upper)])
        return (t_up - t_mid) / (0.1 * self.vdd) / t_mid

    def predicted(self, code, vctrl, slope):
        """Ring period at a band and vctrl, from its mid-rail period and a relative slope."""
        t_mid = self.measure([(code, self.mid)])[0]
        return t_mid * (1 + slope * (vctrl - self.mid))

    def setting(self, period, slope):
        """(code, vctrl) for a ring period: the measured band nearest it, with vctrl in the window.

        When no measured band reaches the period, the band interpolated for it and its
        neighbours are measured once more."""
        for _ in range(2):
            codes, periods = self.mid_periods()
            for index in np.argsort(np.abs(periods - period)):
                code, t_mid = int(codes[index]), float(periods[index])
                vctrl = self.mid + (period / t_mid - 1) / slope
                if WINDOW[0] * self.vdd <= vctrl <= WINDOW[1] * self.vdd:
                    return code, vctrl
            guess = self.code_for(period)
            self.measure([(c, self.mid) for c in (guess - 1, guess, guess + 1) if 0 <= c <= 63])
        raise spicekit.BenchError(f"no band reaches a {period * 1e12:.2f} ps ring period "
                                  f"inside the compliance window")

    def step(self, code):
        """Larger relative mid-rail period step to the neighbouring bands."""
        near = [c for c in (code - 1, code, code + 1) if 0 <= c <= 63]
        t = dict(zip(near, self.measure([(c, self.mid) for c in near])))
        steps = [abs(t[c] - t[code]) for c in near if c != code]
        return max(steps) / t[code]


def step_count(step, ratio):
    """One band step plus one count of the band search, as a time over one reference period.

    The search counts the prescaler (ring / 16) over 256 reference cycles against 16 N,
    so one count is 1 / (16 N) of the ring frequency."""
    if not step > 0:
        raise ValueError("the band step must be positive")
    return T_REF * (step + 1 / (16 * ratio))


def period_for(detuning, ratio):
    return (T_REF + detuning) / ratio
