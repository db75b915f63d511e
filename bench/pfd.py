#!/usr/bin/env python3
"""Phase detector and charge pump bench: lock window, one-sided cut, pump matching and charge gain.

With MISMATCH_SEEDS=n in the environment the bench instead gives the static offset of the matched
detector and pump and of n fixed seeds of threshold mismatch on them, each from two windows about
zero error."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402
import spicekit  # noqa: E402
from measure import crossings  # noqa: E402
from spicekit import BenchError  # noqa: E402

REF_PERIOD = 2e-9
FIRST_EDGE = 0.3e-9
RING_PERIOD = 250e-12
# fb pulses a paired window gets: one a ring period ahead of its edge where the previous cycle
# leaves room, as in the loop, then its edge and the next, which must set nothing after the close
FB_PULSES = 2
EDGE = 20e-12
SEL_LEAD = 60e-12
# sia_ctr retires sel this long after the later edge at each corner, fb or ref (select bench,
# schematic, with the reference stages: sel_fall_after_fb_ps and sel_fall_after_ref_ps); corners
# without a figure take the shortest, where a retire is likeliest to cut the later pulse
SEL_LAGS = {"tt": 29.6e-12, "ss": 38.4e-12, "ff": 23.9e-12}
SEL_LAG = min(SEL_LAGS.values())
REF_LAGS = {"tt": 47.4e-12, "ss": 54.8e-12, "ff": 39.3e-12}
REF_LAG = min(REF_LAGS.values())
# sia_ctr retires sel about 1.5 ns after it rose when the later edge never comes
FALLBACK = 1.5e-9
# Largest time step of the sweep decks: at 3 ps the figures stay within 0.2 ps and 0.4 % of a
# 1.5 ps run (tt)
STEP = 3e-12

# A window is a phase error in ps (fb after ref is positive), or "ref" or "fb" for that edge alone
GAIN_CASES = [0, 8, -8, 15, -15, 25, -25, 40, -40, 60, -60, 85, -85, "ref", "fb"]
GAIN_FIT_PS = 25
# Cycles ahead of the first window, the first with vctrl held at mid-rail. vctrl still drifts
# by about 2 mV over the cycle after the hold is released (tt), so the gain run waits one more
# cycle, while the lock-window runs read far alone.
GAIN_PRESET = 2
WINDOW_PRESET = 1
# The run of the stages alone that places the closes: one warm-up cycle and a case near zero and
# at each end of each sign, between which the close shifts are interpolated
EDGE_CASES = [0, -3, 85, -85]
EDGE_PRESET = 1
LINEAR_TOLERANCE = 0.1
WINDOW_LIMITS_PS = (16.0, 30.0)
WINDOW_ROUNDS = 2
WINDOW_SPLIT = 3

# Pump decks
PUMP_WIDTHS = (40e-12, 120e-12)
PUMP_PRESET = 10e-9
PUMP_FIRST = 30e-9
PUMP_GAP = 16e-9
PUMP_LEAD = 100e-12
PUMP_TAIL = 1e-9
PUMP_STEP = 10e-12
PUMP_HOLD = 200
PUMP_SETTLE = 6
PROBE_CURRENT = 2e-6
CAP_PRESET = 32e-9
PROBE_START, PROBE_STOP = 50e-9, 60e-9
PROBE_MARGIN = 1e-9
LEAK_START, LEAK_STOP = 50e-9, 1050e-9
PACE_STEP, PACE_SPAN = 10e-12, 2e-9

DRIVERS = ["BUFx2_ASAP7_75t_L", "INVx1_ASAP7_75t_L"]
LINE = Path(__file__).resolve().parent.parent / "spice" / "sia_line.sp"
STAGE_CELLS = ["sia_stage", "sia_bank"]
# ref and fb reach the detector through two ring stages each (sia_refline), as in the loop,
# at the 4 GHz band of the mux bench at tt and with vctrl at mid-rail
BAND = 13
# A window's edges reach the pins within this span after its planned open: the later edge at
# most 60 + 85 ps and the stages' delay after it, the next fb edge 250 ps after its own
EDGE_SPAN = 300e-12
# Static offset of a mismatch seed: the zero of the line through two windows about zero error
OFFSET_CASES = [5, -5]
MISMATCH_CELLS = ["sia_pfd", "sia_cp"]

# The figures take each window's error at the detector's pins. The two stages of ref and of fb
# share the V-I's bias, and the later edge of a pair comes up to about 2 ps later than planned
# (tt), so a larger difference means a stimulus gone wrong.
PIN_TOLERANCE = 4e-12


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def pulse_train(spans, vdd, t_stop):
    """PWL of (start, stop) pulses with EDGE ramps, starting low and cut at t_stop."""
    points = [(0.0, 0.0)]
    for start, stop in spans:
        if start + EDGE >= t_stop:
            break
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, vdd)]
        if stop + EDGE >= t_stop:
            break
        points += [(stop - EDGE / 2, vdd), (stop + EDGE / 2, 0.0)]
    points.append((t_stop, points[-1][1]))
    return pwl(points)


def level(name, value):
    """A static logic input, through a kit buffer."""
    return (f"v{name}_src {name}_src 0 {value}\n"
            f"Xd{name} 0 vdd {name}_src {name} BUFx2_ASAP7_75t_L\n")


def stage_cells(corner):
    """The reference stages' cells must come with the netlist, so that they are the blocks' own."""
    present = set(re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(), re.M | re.I))
    missing = [name for name in STAGE_CELLS if name not in present]
    if missing:
        raise BenchError("the netlist lacks " + ", ".join(missing) + ", which drive ref and fb")


def kit_file(corner):
    """Bench drivers not already in the signoff netlist, which may carry the same cells."""
    present = set(re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(), re.M | re.I))
    missing = [name for name in DRIVERS if name not in present]
    path = corner.dir / "pfd_drivers.sp"
    if missing:
        spicekit.kit_schematics(missing, path)
    else:
        path.write_text("* bench drivers come with the netlist\n")
    return path


def schedule(cases, preset_cycles, sel_lag=SEL_LAG, ref_lag=None):
    """Reference pulses, fb pulses and select windows for one window per reference cycle.

    fb is a 4 GHz ring clock whose phase steps with the error. A "ref" case
    has no fb edge in its window and a "fb" case has no reference pulse; both keep
    sel high for FALLBACK, as the counter's fallback does, and in a "fb" case fb
    stays high through the window because the mux holds the ring while sel is high.
    The first `preset_cycles` cycles hold vctrl at mid-rail with no window.
    """
    ref_spans, fb_spans, windows = [], [], []
    earliest = max([-case * 1e-12 for case in cases if not isinstance(case, str)] + [0.0])
    for k in range(preset_cycles + len(cases)):
        ref_rise = FIRST_EDGE + k * REF_PERIOD
        case = cases[k - preset_cycles] if k >= preset_cycles else None
        if case != "fb":
            ref_spans.append((ref_rise, ref_rise + REF_PERIOD / 2))
        if case is None or not isinstance(case, str):
            error = 0.0 if case is None else case * 1e-12
            first = ref_rise + error - RING_PERIOD
            if k > 0 and fb_spans[-1][1] + 2 * EDGE <= first:
                fb_spans.append((first, first + RING_PERIOD / 2))
            fb_spans += [(ref_rise + error + j * RING_PERIOD, ref_rise + error + (j + 0.5) * RING_PERIOD)
                         for j in range(FB_PULSES)]
            if case is not None:
                lag = sel_lag if error >= 0 or ref_lag is None else ref_lag
                windows.append((min(ref_rise, ref_rise + error) - SEL_LEAD,
                                max(ref_rise, ref_rise + error) + lag))
            continue
        opens = ref_rise - SEL_LEAD
        closes = opens + FALLBACK
        windows.append((opens, closes))
        restart = closes + 30e-12
        if case == "fb":
            fb_spans.append((ref_rise, restart))
            restart += RING_PERIOD / 2
        # the ring runs on until the earliest fb edge that the next cycle can hold
        last = ref_rise + REF_PERIOD - earliest - 2 * EDGE
        pulses = max(int((last - restart) / RING_PERIOD + 0.5), 0)
        fb_spans += [(restart + j * RING_PERIOD, restart + (j + 0.5) * RING_PERIOD) for j in range(pulses)]
    for spans in (ref_spans, fb_spans, windows):
        for (_, stop), (start, _) in zip(spans[:-1], spans[1:]):
            if start < stop + 2 * EDGE:
                raise BenchError(f"pulses overlap at {start:.4g} s; reorder the cases")
    return ref_spans, fb_spans, windows


def band_bits(code=BAND):
    return " ".join("bhi" if code >> i & 1 else "blo" for i in range(6))


def lags(corner):
    return SEL_LAGS.get(corner.name, SEL_LAG), REF_LAGS.get(corner.name, REF_LAG)


def sweep_deck(corner, drivers, name, cases, preset_cycles, delay=0.0, cells=None, late=None):
    """One select window per reference cycle, each with its own case, the windows `delay` after
    the planned edges and each close `late` later still; `cells` stands in for the netlist."""
    vdd = corner.vdd
    ref_spans, fb_spans, windows = schedule(cases, preset_cycles, *lags(corner))
    late = np.zeros(len(windows)) if late is None else np.asarray(late, dtype=float)
    if late.shape != (len(windows),):
        raise BenchError(f"{late.size} close corrections for {len(windows)} windows")
    windows = [(start + delay, stop + delay + extra) for (start, stop), extra in zip(windows, late)]

    # The last window's far is read 600 ps after it closes; the stop is whole ps, so that the
    # deck's printed stop is the one the log is checked against
    t_stop = np.ceil((windows[-1][1] + 700e-12) * 1e12) * 1e-12
    preset_end = max(FIRST_EDGE + preset_cycles * REF_PERIOD - REF_PERIOD / 2, 0.1e-9)

    deck = f"""* pfd bench: phase offset sweep at {corner.name}
.include {corner.header}
.include {cells or corner.netlist}
.include {drivers}
.include {LINE}
.options method=trap klu abstol=1e-10

* supply ramps from zero, because the dynamic nodes give the operating point no unique answer
vsup vdd 0 PWL(0 0 100p {vdd})

* V-I input held at mid-rail through the pump's stand-in resistance, so the pump current stays put
vhold hold 0 {vdd / 2}
rhold hold vmid 1k

* clocks and window through kit buffers, ref and fb then through two ring stages each
vref_src ref_src 0 {pulse_train(ref_spans, vdd, t_stop)}
vfb_src fb_src 0 {pulse_train(fb_spans, vdd, t_stop)}
vsel_src sel_src 0 {pulse_train(windows, vdd, t_stop)}
vpre_src preset_src 0 PWL(0 {vdd} {preset_end:.6g} {vdd} {preset_end + EDGE:.6g} 0)
Xdref 0 vdd ref_src ref_raw BUFx2_ASAP7_75t_L
Xdfb 0 vdd fb_src fb_raw BUFx2_ASAP7_75t_L
Xdsel 0 vdd sel_src sel BUFx2_ASAP7_75t_L
Xdpre 0 vdd preset_src preset BUFx2_ASAP7_75t_L
{level("en", vdd)}{level("bhi", vdd)}{level("blo", 0)}Xrefline ref_raw ref vbp vbn {band_bits()} vdd 0 sia_refline
Xfbline fb_raw fb vbp vbn {band_bits()} vdd 0 sia_refline

* blocks
Xvi vmid en vbp vbn icp vdd 0 sia_vi
Xpfd ref fb sel en up upb dn dnb far vdd 0 sia_pfd
Xcp up upb dn dnb en preset icp vctrl vdd 0 sia_cp
Xfarload 0 vdd far farb INVx1_ASAP7_75t_L

.ic v(vctrl)={vdd / 2}
.save v(vctrl) v(sel) v(up) v(dn) v(far) v(ref_raw) v(ref) v(fb)
.tran {STEP:.3g} {t_stop:.6g} 0 {STEP:.3g} uic

.control
run
wrdata {name}.dat v(vctrl) v(sel) v(up) v(dn) v(far) v(ref_raw) v(ref) v(fb)
{spicekit.end_marker()}.endc
.end
"""
    return deck, windows, t_stop


def complement(points, vdd):
    return [(t, vdd - v) for t, v in points]


def pump_events():
    """The pulse deck's events in order, each (kind, width, time of the pulse's rise). A quiet
    stretch comes first, then up alone, down alone and both together at each width."""
    events = [("quiet", 0.0)]
    events += [(kind, width) for kind in ("up", "dn", "pair") for width in PUMP_WIDTHS]
    return [(kind, width, PUMP_FIRST + k * PUMP_GAP) for k, (kind, width) in enumerate(events)]


def pump_deck(corner, drivers):
    """Single up and down pulses into vctrl, which a source holds at mid-rail through a small
    resistor, each after the sink loop has settled from the last."""
    vdd = corner.vdd
    events = pump_events()
    t_stop = events[-1][2] + PUMP_GAP
    waves = {}
    for branch in ("up", "dn"):
        points = [(0.0, 0.0)]
        for kind, width, rise in events:
            if kind in (branch, "pair"):
                points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                           (rise + width - EDGE / 2, vdd), (rise + width + EDGE / 2, 0.0)]
        points.append((t_stop, 0.0))
        waves[branch] = points
    preset = f"PWL(0 {vdd} {PUMP_PRESET:.6g} {vdd} {PUMP_PRESET + EDGE:.6g} 0)"

    # every charge window has the same length, so the held source's own current cancels
    # between the two widths
    measures = []
    for index, (kind, width, rise) in enumerate(events):
        start, stop = rise - PUMP_LEAD, rise + max(PUMP_WIDTHS) + PUMP_TAIL
        measures.append(f"meas tran q{index} integ i(vctrl_hold) from={start:.6g} to={stop:.6g}")
        measures.append(f"print q{index}")
    quiet = events[0][2]
    measures.append(f"meas tran iicp avg i(vicp_meter) from={quiet - PUMP_GAP / 2:.6g} to={quiet:.6g}")
    measures.append("print iicp")
    measures = "\n".join(measures)

    deck = f"""* pfd bench: pump charge per pulse at {corner.name}
{corner.includes()}.include {drivers}
.options method=trap klu abstol=1e-10

* supplies ramp up together from zero
vsup vdd 0 PWL(0 0 100p {vdd})
vctrl_hold held 0 PWL(0 0 100p {vdd / 2})
rheld held vctrl {PUMP_HOLD:g}
vhold hold 0 PWL(0 0 100p {vdd / 2})
rhold hold vmid 1k

* pulses through kit buffers, each pin and its complement from the same edges
vup_src up_src 0 {pwl(waves["up"])}
vupb_src upb_src 0 {pwl(complement(waves["up"], vdd))}
vdn_src dn_src 0 {pwl(waves["dn"])}
vdnb_src dnb_src 0 {pwl(complement(waves["dn"], vdd))}
vpre_src preset_src 0 {preset}
Xdup 0 vdd up_src up BUFx2_ASAP7_75t_L
Xdupb 0 vdd upb_src upb BUFx2_ASAP7_75t_L
Xddn 0 vdd dn_src dn BUFx2_ASAP7_75t_L
Xddnb 0 vdd dnb_src dnb BUFx2_ASAP7_75t_L
Xdpre 0 vdd preset_src preset BUFx2_ASAP7_75t_L
{level("en", vdd)}
* pump enabled, as in the loop
vicp_meter icp icp_vi 0
Xvi vmid en vbp vbn icp_vi vdd 0 sia_vi
Xcp up upb dn dnb en preset icp vctrl vdd 0 sia_cp

.save i(vctrl_hold) i(vicp_meter) v(xcp.dump) v(xcp.vbn)
.tran {PUMP_STEP:.3g} {t_stop:.6g} 0 {PUMP_STEP:.3g} uic

.control
run
{measures}
wrdata pfd_pump.dat v(xcp.dump) v(xcp.vbn)
{spicekit.end_marker()}.endc
.end
"""
    return deck, t_stop


def pulse_currents(charges, widths):
    """Current of each kind of pulse from its charge at two widths, with the sign of the
    charge into vctrl. The charge of the edges is the same at both widths and drops out."""
    if len(widths) != 2 or not widths[1] > widths[0] > 0:
        raise BenchError(f"pulse widths {widths} are not two rising widths")
    currents = {}
    for kind in ("up", "dn", "pair"):
        pair = [charges.get((kind, w)) for w in widths]
        if any(q is None or not np.isfinite(q) for q in pair):
            raise BenchError(f"pump deck: no charge for {kind} at every width")
        currents[kind] = (pair[1] - pair[0]) / (widths[1] - widths[0])
    return currents


def pump_currents(currents, i_icp):
    """Up and down currents into vctrl and their mismatch in percent, up above down positive.

    The down current is the up current less the net current of both pulses together, as at
    lock, where the sink loop sees neither. A down pulse alone lifts the dump node, and the
    loop raises the sink within the pulse, so it is given on its own as down_alone."""
    i_up, i_pair = currents["up"], currents["pair"]
    i_dn = i_up - i_pair
    down_alone = -currents["dn"]
    if not i_icp > 0 or min(abs(i_up), abs(i_dn), abs(down_alone)) < 0.01 * i_icp:
        raise BenchError(f"pump deck: currents up {i_up}, down {i_dn}, down alone {down_alone}, icp {i_icp}")
    # the currents keep their sign, so a pump that steers the wrong way still gives figures
    return {
        "up": i_up,
        "down": i_dn,
        "down_alone": down_alone,
        "mismatch_pct": 200 * (i_up - i_dn) / (i_up + i_dn),
        "per_icp": 0.5 * (i_up + i_dn) / i_icp,
    }


def tail_constant(t, wave, start, stop):
    """Time constant of the tail of a kick after `start`, which must come back to its level at
    `start` by `stop`: a third of the time from when it last lies beyond e^-2 of its peak to
    when it last lies beyond e^-5."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few points between {start:.4g} and {stop:.4g} s")
    times = t[inside]
    error = np.abs(wave[inside] - np.interp(start, t, wave))
    peak = error.max()
    if not peak > 0:
        raise BenchError(f"no kick after {start:.4g} s")
    last = []
    for depth in (2, 5):
        beyond = np.nonzero(error > peak * np.exp(-depth))[0]
        if beyond[-1] == times.size - 1:
            raise BenchError(f"the kick after {start:.4g} s is not back within e^-{depth} of its peak by {stop:.4g} s")
        last.append(times[beyond[-1]])
    return (last[1] - last[0]) / 3


def quiet_drift(t, wave, start, stop):
    """Largest move of a wave from its level at `start` up to `stop`."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"too few points between {start:.4g} and {stop:.4g} s")
    return float(np.max(np.abs(wave[inside] - np.interp(start, t, wave))))


def pump_figures(corner, log):
    values = spicekit.measures(log)
    events = pump_events()
    names = [f"q{k}" for k in range(len(events))] + ["iicp"]
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError("pump deck: no value for " + ", ".join(missing))
    charges = {(kind, width): values[f"q{k}"] for k, (kind, width, _) in enumerate(events)}
    pump = pump_currents(pulse_currents(charges, PUMP_WIDTHS), values["iicp"])
    pump["i_icp"] = values["iicp"]

    # The sink loop must settle within each gap: its slowest tail, after the longest pulse of
    # each kind, times six must fit in a gap, and nothing may move in the quiet stretch
    data = spicekit.read_wrdata(corner.dir / "pfd_pump.dat", ["dump", "vbn"])
    t = data["time"]
    tails, kicks, drift = [], [], 0.0
    for wave in ("dump", "vbn"):
        for kind, width, rise in events:
            if kind in ("up", "dn") and width == max(PUMP_WIDTHS):
                stop = rise + PUMP_GAP - PUMP_LEAD
                tails.append(tail_constant(t, data[wave], rise - PUMP_LEAD, stop))
                kicks.append(quiet_drift(t, data[wave], rise - PUMP_LEAD, stop))
        quiet = events[0][2]
        drift = max(drift, quiet_drift(t, data[wave], quiet - PUMP_LEAD, quiet + PUMP_GAP - PUMP_LEAD))
    pump["tail"] = max(tails)
    if PUMP_GAP < PUMP_SETTLE * pump["tail"]:
        raise BenchError(f"pump deck: the sink loop's tail of {pump['tail']:.3g} s needs more than the "
                         f"{PUMP_GAP:.3g} s gap")
    if drift > np.exp(-PUMP_SETTLE) * min(kicks):
        raise BenchError(f"pump deck: the pump still moves by {drift:.3g} V before the first pulse")
    return pump


def cap_deck(corner, drivers):
    """Two idle pumps from preset, one of them probed with a known current, for the filter
    capacitance and the leakage."""
    vdd = corner.vdd
    t_stop = LEAK_STOP + 1e-9
    probe = pwl([(0, 0), (PROBE_START, 0), (PROBE_START + EDGE, PROBE_CURRENT),
                 (PROBE_STOP, PROBE_CURRENT), (PROBE_STOP + EDGE, 0), (t_stop, 0)])
    preset = f"PWL(0 {vdd} {CAP_PRESET:.6g} {vdd} {CAP_PRESET + EDGE:.6g} 0)"
    deck = f"""* pfd bench: filter capacitance and leakage at {corner.name}
{corner.includes()}.include {drivers}
.options method=trap klu abstol=1e-10

* supplies ramp up together from zero
vsup vdd 0 PWL(0 0 100p {vdd})
vhold hold 0 PWL(0 0 100p {vdd / 2})
rhold hold vmid 1k

* The source below only sets time points, so that the steps stay short through the supply
* ramp. With the 1 ns steps of the idle stretch from the start, the cold slow corner stops on vmid.
vpace pace 0 {pwl([(k * PACE_STEP, 1e-3 * (k % 2)) for k in range(int(round(PACE_SPAN / PACE_STEP)) + 1)])}
rpace pace 0 1k
{level("en", vdd)}{level("hi", vdd)}{level("lo", 0)}vpre_src preset_src 0 {preset}
Xdpre 0 vdd preset_src preset BUFx2_ASAP7_75t_L

* enabled, idle pumps: one probed, one alone
Xvic vmid en vbpc vbnc icp_c vdd 0 sia_vi
Xcpc lo hi lo hi en preset icp_c vcap vdd 0 sia_cp
iprobe 0 vcap {probe}
Xvil vmid en vbpl vbnl icp_l vdd 0 sia_vi
Xcpl lo hi lo hi en preset icp_l vleak vdd 0 sia_cp

.save v(vcap) v(vleak)
.tran 10p {t_stop:.6g} 0 1n uic

.control
run
meas tran cap_v0 find v(vcap) at={PROBE_START - PROBE_MARGIN:.6g}
meas tran cap_v1 find v(vcap) at={PROBE_STOP + PROBE_MARGIN:.6g}
meas tran ref_v0 find v(vleak) at={PROBE_START - PROBE_MARGIN:.6g}
meas tran ref_v1 find v(vleak) at={PROBE_STOP + PROBE_MARGIN:.6g}
meas tran leak_v0 find v(vleak) at={LEAK_START:.6g}
meas tran leak_v1 find v(vleak) at={LEAK_STOP:.6g}
wrdata pfd_cap.dat v(vcap) v(vleak)
{spicekit.end_marker()}.endc
.end
"""
    return deck, t_stop


def cap_figures(log):
    values = spicekit.measures(log)
    names = ["cap_v0", "cap_v1", "ref_v0", "ref_v1", "leak_v0", "leak_v1"]
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError("capacitance deck: no value for " + ", ".join(missing))
    return {
        "cap": probe_capacitance(values["cap_v1"] - values["cap_v0"], values["ref_v1"] - values["ref_v0"]),
        "droop": values["leak_v1"] - values["leak_v0"],
    }


def probe_capacitance(probed, alone, charge=None):
    """Capacitance on vctrl from the probe's charge and the step it makes, less the drift of
    the pump that is not probed."""
    charge = PROBE_CURRENT * (PROBE_STOP - PROBE_START) if charge is None else charge
    step = probed - alone
    if not np.isfinite(step) or step <= 0:
        raise BenchError(f"capacitance deck: the probe moved vctrl by {step} V")
    return charge / step


def pulse_widths(t, wave, level, opens, closes, tail=150e-12):
    """Width of the one pulse in each window (0 when there is none); anything else is an error."""
    widths = []
    for start, stop in zip(opens, closes):
        inside = (t >= start) & (t <= stop + tail)
        rises = crossings(t[inside], wave[inside], level, "rise")
        falls = crossings(t[inside], wave[inside], level, "fall")
        if rises.size == 1 and falls.size == 1 and falls[0] > rises[0]:
            widths.append(falls[0] - rises[0])
        elif rises.size == 0 and falls.size == 0:
            widths.append(0.0)
        else:
            raise BenchError(f"{rises.size} rises and {falls.size} falls in the window at {start:.4g} s")
    return np.array(widths)


WAVES = ["vctrl", "sel", "up", "dn", "far", "ref_raw", "ref", "fb"]


def pin_errors(t, ref, fb, level, opens, closes):
    """fb less ref rise at the detector's pins in each window and the time from the later of
    the two to the close, both NaN unless one edge of each."""
    ref_rise = crossings(t, ref, level, "rise")
    fb_rise = crossings(t, fb, level, "rise")
    errors, lags = [], []
    for start, stop in zip(opens, closes):
        refs = ref_rise[(ref_rise > start) & (ref_rise < stop)]
        fbs = fb_rise[(fb_rise > start) & (fb_rise < stop)]
        paired = refs.size == 1 and fbs.size == 1
        errors.append(fbs[0] - refs[0] if paired else np.nan)
        lags.append(stop - max(fbs[0], refs[0]) if paired else np.nan)
    return np.array(errors), np.array(lags)


def window_results(corner, name, windows):
    """vctrl step, far, the up and dn pulse widths and the error at the pins of every window."""
    vdd = corner.vdd
    data = spicekit.read_wrdata(corner.dir / f"{name}.dat", WAVES)
    t = data["time"]

    # Every window must show up on the block's sel pin where the stimulus put it
    opens = crossings(t, data["sel"], vdd / 2, "rise")
    closes = crossings(t, data["sel"], vdd / 2, "fall")
    if opens.size != len(windows) or closes.size != len(windows):
        raise BenchError(f"{name}: {opens.size} sel rises and {closes.size} falls for {len(windows)} windows")
    planned = np.array(windows)
    if np.max(np.abs(opens - planned[:, 0])) > 40e-12 or np.max(np.abs(closes - planned[:, 1])) > 40e-12:
        raise BenchError(f"{name}: sel edges are off their planned times")

    before = np.interp(opens - 20e-12, t, data["vctrl"])
    after = np.interp(closes + 300e-12, t, data["vctrl"])
    far_level = np.interp(closes + 600e-12, t, data["far"])
    if np.any((far_level > 0.1 * vdd) & (far_level < 0.9 * vdd)):
        raise BenchError(f"{name}: far is not at a logic level in the middle of a cycle")

    try:
        up = pulse_widths(t, data["up"], vdd / 2, opens, closes)
        dn = pulse_widths(t, data["dn"], vdd / 2, opens, closes)
    except BenchError as err:
        raise BenchError(f"{name}: {err}")
    pins, held = pin_errors(t, data["ref"], data["fb"], vdd / 2, opens, closes)
    return after - before, far_level > vdd / 2, up, dn, pins, held


def intended_lags(planned, sel_lag, ref_lag):
    planned = np.asarray(planned, dtype=float)
    return np.where(planned >= 0, sel_lag, ref_lag)


def close_corrections(planned, held, sel_lag, ref_lag):
    """From a first run's time from the later edge to the close of each paired window, the
    shift of the close that gives the counter's lag, as a function of the planned error in ps.

    Errors between the first run's are interpolated, each sign on its own side."""
    planned = np.asarray(planned, dtype=float)
    held = np.asarray(held, dtype=float)
    if held.shape != planned.shape or not np.all(np.isfinite(held)):
        raise BenchError("a paired window of the first run lacks a reference or fb edge at the pins")
    shift = intended_lags(planned, sel_lag, ref_lag) - held
    order = np.argsort(planned)
    known, values = planned[order], shift[order]

    def corrections(errors):
        errors = np.asarray(errors, dtype=float)
        if np.any(errors < known[0]) or np.any(errors > known[-1]):
            raise BenchError(f"errors {errors} lie outside the first run's {known[0]} to {known[-1]} ps")
        below, above = known < 0, known >= 0
        return np.where(errors < 0, np.interp(errors, known[below], values[below]),
                        np.interp(errors, known[above], values[above]))
    return corrections


def lag_miss(planned, held, sel_lag, ref_lag):
    """Largest difference between a window's time from its later edge to its close and the lag."""
    held = np.asarray(held, dtype=float)
    if not np.all(np.isfinite(held)):
        raise BenchError("a paired window lacks a reference or fb edge at the pins")
    return float(np.max(np.abs(held - intended_lags(planned, sel_lag, ref_lag))))


def check_pins(name, planned, pins):
    """Errors at the detector's pins in ps, which must lie near the planned ones, and the
    largest difference in seconds."""
    planned = np.asarray(planned, dtype=float) * 1e-12
    pins = np.asarray(pins, dtype=float)
    shift = np.abs(pins - planned)
    if shift.shape != planned.shape or not np.all(np.isfinite(shift)):
        raise BenchError(f"{name}: a paired window lacks a reference or fb edge at the pins")
    if shift.max() > PIN_TOLERANCE:
        raise BenchError(f"{name}: errors at the pins are {shift.max() * 1e12:.2f} ps off their plan")
    return pins * 1e12, float(shift.max())


def edges_deck(corner, drivers, name, cases, preset_cycles):
    """The sweep's stimulus through the reference stages into stand-ins for the detector's pins,
    without the detector and pump, for where each edge and close lands."""
    vdd = corner.vdd
    ref_spans, fb_spans, windows = schedule(cases, preset_cycles, *lags(corner))
    t_stop = np.ceil((windows[-1][1] + 300e-12) * 1e12) * 1e-12
    deck = f"""* pfd bench: reference stages alone at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {drivers}
.include {LINE}
.options method=trap klu abstol=1e-10

vsup vdd 0 PWL(0 0 100p {vdd})
vhold hold 0 {vdd / 2}
rhold hold vmid 1k

* clocks and window through kit buffers, ref and fb through two ring stages each
vref_src ref_src 0 {pulse_train(ref_spans, vdd, t_stop)}
vfb_src fb_src 0 {pulse_train(fb_spans, vdd, t_stop)}
vsel_src sel_src 0 {pulse_train(windows, vdd, t_stop)}
Xdref 0 vdd ref_src ref_raw BUFx2_ASAP7_75t_L
Xdfb 0 vdd fb_src fb_raw BUFx2_ASAP7_75t_L
Xdsel 0 vdd sel_src sel BUFx2_ASAP7_75t_L
{level("en", vdd)}{level("lo", 0)}{level("bhi", vdd)}{level("blo", 0)}Xrefline ref_raw ref vbp vbn {band_bits()} vdd 0 sia_refline
Xfbline fb_raw fb vbp vbn {band_bits()} vdd 0 sia_refline
Xvi vmid en vbp vbn icp vdd 0 sia_vi
Nicp icp icp vdd vdd pmos_lvt l=20n nfin=4 asej={{jarea(4)}} adej={{jarea(4)}} psej={{jperim(4)}} pdej={{jperim(4)}}

* the detector, disabled, as the load on its pins
Xpfd ref fb sel lo up upb dn dnb far vdd 0 sia_pfd

.save v(sel) v(ref) v(fb)
.tran {STEP:.3g} {t_stop:.6g} 0 {STEP:.3g} uic

.control
run
wrdata {name}.dat v(sel) v(ref) v(fb)
{spicekit.end_marker()}.endc
.end
"""
    return deck, windows, t_stop


def edge_plan(corner, drivers, timings, cases, preset_cycles):
    """Time from the later edge to the close of each paired window when the windows are placed
    on the planned edges, from a run of the stages alone."""
    name = "pfd_edges"
    deck, windows, t_stop = edges_deck(corner, drivers, name, cases, preset_cycles)
    run_deck(deck, corner, name, t_stop, timings)
    data = spicekit.read_wrdata(corner.dir / f"{name}.dat", ["sel", "ref", "fb"])
    t = data["time"]
    opens = crossings(t, data["sel"], corner.vdd / 2, "rise")
    closes = crossings(t, data["sel"], corner.vdd / 2, "fall")
    if opens.size != len(windows) or closes.size != len(windows):
        raise BenchError(f"{name}: {opens.size} sel rises and {closes.size} falls for {len(windows)} windows")
    # the edges land after these closes, so they are sought up to a span after each open
    span = opens + EDGE_SPAN
    _, held = pin_errors(t, data["ref"], data["fb"], corner.vdd / 2, opens, span)
    return closes - (span - held)


def plan_errors(targets, planned, pins):
    """Planned errors in ps that should land at the target errors at the pins, interpolated
    within each sign from the windows run so far."""
    planned = np.asarray(planned, dtype=float)
    pins = np.asarray(pins, dtype=float)
    if planned.shape != pins.shape or not np.all(np.isfinite(pins)):
        raise BenchError("pin errors and planned errors do not pair up")
    result = []
    for target in np.asarray(targets, dtype=float):
        side = (np.sign(pins) == np.sign(target)) & (np.sign(planned) == np.sign(target))
        if np.count_nonzero(side) < 2:
            raise BenchError(f"too few windows of the sign of {target} ps to plan it")
        order = np.argsort(pins[side])
        result.append(float(np.interp(target, pins[side][order], planned[side][order])))
    return np.array(result)


def window_edges(errors, far):
    """Per sign, the largest |error| without far and the smallest with it."""
    bounds = {}
    for sign in (1, -1):
        pick = (np.sign(errors) == sign)
        magnitude, flags = np.abs(errors[pick]), far[pick]
        order = np.argsort(magnitude)
        magnitude, flags = magnitude[order], flags[order]
        if flags.size == 0 or not flags[-1]:
            raise BenchError(f"far never set for errors of sign {sign:+d}")
        first = int(np.argmax(flags))
        if np.any(flags[:first]) or not np.all(flags[first:]):
            raise BenchError(f"far is not monotonic in the error: {list(zip(magnitude, flags.astype(int)))}")
        bounds[sign] = (magnitude[first - 1] if first else 0.0, magnitude[first])
    return bounds


def gain_figures(errors, step, fit_ps=GAIN_FIT_PS):
    """Charge gain (vctrl step per second of error), offset and dead zone.

    The gain is the slope over |error| <= fit_ps; it keeps its sign, so a pump
    that pushes the wrong way gives a negative gain. The dead zone is the gap
    between the zero crossings of the lines fitted to each side from 8 ps out.
    """
    errors = np.asarray(errors, dtype=float)
    step = np.asarray(step, dtype=float)
    inner = np.abs(errors) <= fit_ps
    if np.count_nonzero(inner & (errors > 0)) < 2 or np.count_nonzero(inner & (errors < 0)) < 2:
        raise BenchError(f"too few errors of each sign within {fit_ps} ps")
    slope, intercept = np.polyfit(errors[inner], step[inner], 1)
    if slope == 0:
        raise BenchError("vctrl does not move with the error")
    crossing = {}
    for sign in (1, -1):
        outer = (np.sign(errors) == sign) & (np.abs(errors) >= 8)
        if np.count_nonzero(outer) < 2:
            raise BenchError(f"too few errors of sign {sign:+d} from 8 ps out")
        a, b = np.polyfit(errors[outer], step[outer], 1)
        crossing[sign] = -b / a
    return slope, -intercept / slope, crossing[1] - crossing[-1]


def linear_range(errors, step, slope, offset, fit_ps=GAIN_FIT_PS, tolerance=LINEAR_TOLERANCE):
    """Largest |error| up to which every step beyond the fit lies within tolerance of the fitted line."""
    errors = np.asarray(errors, dtype=float)
    step = np.asarray(step, dtype=float)
    reach = float(fit_ps)
    for magnitude in np.unique(np.abs(errors[np.abs(errors) > fit_ps])):
        pick = np.abs(errors) == magnitude
        expected = slope * (errors[pick] - offset)
        if np.any(np.abs(step[pick] - expected) > tolerance * np.abs(expected)):
            break
        reach = float(magnitude)
    return reach


def static_offset(corner, drivers, delay, timings, name, cells=None, late=None):
    """Error at which a window leaves vctrl where it was, in ps, from OFFSET_CASES."""
    deck, windows, t_stop = sweep_deck(corner, drivers, name, OFFSET_CASES, 2, delay, cells, late)
    run_deck(deck, corner, name, t_stop, timings)
    step, _, _, _, pins, _ = window_results(corner, name, windows)
    errors, _ = check_pins(name, OFFSET_CASES, pins)
    return zero_of_line(errors, step)


def zero_of_line(errors, step):
    """Zero crossing of the straight line fitted to (error, step); the step must rise with the error."""
    errors = np.asarray(errors, dtype=float)
    step = np.asarray(step, dtype=float)
    if errors.size < 2 or errors.shape != step.shape or not np.all(np.isfinite(step)):
        raise BenchError("too few windows for a static offset")
    slope, intercept = np.polyfit(errors, step, 1)
    if not slope > 0:
        raise BenchError(f"vctrl does not rise with the error (slope {slope:.3g})")
    return -intercept / slope


def seed_count():
    text = os.environ.get("MISMATCH_SEEDS", "0")
    if not text.isdigit():
        raise BenchError(f"MISMATCH_SEEDS must be a whole number, not {text!r}")
    return int(text)


def seed_offsets(corner, drivers, delay, timings, seeds, corrections):
    """Static offset in ps of the matched detector and pump (key None) and of each seed, by the
    same two windows."""
    late = corrections(OFFSET_CASES)
    offsets = {None: static_offset(corner, drivers, delay, timings, "pfd_offset", late=late)}
    text = corner.netlist.read_text()
    for seed in seeds:
        cells = corner.dir / f"cells_seed{seed}.sp"
        cells.write_text(mismatch.netlist(text, seed, corner.sigma_vt1, MISMATCH_CELLS))
        offsets[seed] = static_offset(corner, drivers, delay, timings, f"pfd_offset_seed{seed}", cells, late)
    return offsets


def offsets(corner, seeds, timings=None):
    """The seed runs: closes placed by a run of the stages alone, then the matched and seeded offsets."""
    timings = {} if timings is None else timings
    drivers = kit_file(corner)
    stage_cells(corner)
    held = edge_plan(corner, drivers, timings, OFFSET_CASES, 2)
    total = close_corrections(OFFSET_CASES, held, *lags(corner))
    delay = float(np.median(total(OFFSET_CASES)))
    return seed_offsets(corner, drivers, delay, timings, seeds, lambda cases: total(cases) - delay)


def offsets_only(corner, timings, seeds):
    started = time.monotonic()
    found = offsets(corner, range(1, seeds + 1), timings)
    matched = found.pop(None)
    figures = {"offset_matched_ps": matched}
    figures.update({f"offset_seed{seed}_ps": value for seed, value in found.items()})
    worst = max(found, key=lambda s: (abs(found[s] - matched), -s))
    figures["offset_worst_seed"] = worst
    figures["offset_worst_ps"] = found[worst]
    figures["seed_seconds"] = (time.monotonic() - started) / (seeds + 1)
    for name, value in figures.items():
        print(f"{name} = {value:.0f}" if name.endswith("seed") else f"{name} = {value:.4g}")
    for name, seconds in timings.items():
        print(f"{name}: {seconds:.0f} s", file=sys.stderr)


def run_deck(deck, corner, name, t_stop, timings):
    started = time.monotonic()
    log = spicekit.run(deck, corner.dir, name, tstop=t_stop)
    timings[name] = time.monotonic() - started
    return log


def main():
    timings = {}
    try:
        corner = spicekit.Corner()
        seeds = seed_count()
        if seeds:
            return offsets_only(corner, timings, seeds)
        drivers = kit_file(corner)
        stage_cells(corner)

        deck, t_stop = pump_deck(corner, drivers)
        log = run_deck(deck, corner, "pfd_pump", t_stop, timings)
        pump = pump_figures(corner, log)
        deck, t_stop = cap_deck(corner, drivers)
        log = run_deck(deck, corner, "pfd_cap", t_stop, timings)
        pump.update(cap_figures(log))

        # Gain sweep and one-sided windows from mid-rail. A short run of the stages alone gives
        # where the edges land at the pins, and each window closes about the counter's lag after
        # its later edge. The detector's set stacks hold through the hold delay, so a close a few
        # ps off moves no figure much.
        paired = np.array([not isinstance(c, str) for c in GAIN_CASES])
        planned = np.array([c for c in GAIN_CASES if not isinstance(c, str)], dtype=float)
        held = edge_plan(corner, drivers, timings, EDGE_CASES, EDGE_PRESET)
        total = close_corrections(EDGE_CASES, held, *lags(corner))
        delay = float(np.median(total(planned)))

        def corrections(cases):
            return total(cases) - delay

        late = np.zeros(len(GAIN_CASES))
        late[paired] = corrections(planned)
        deck, windows, t_stop = sweep_deck(corner, drivers, "pfd_gain", GAIN_CASES, GAIN_PRESET, delay, late=late)
        run_deck(deck, corner, "pfd_gain", t_stop, timings)
        step, far, up, dn, pins, held = window_results(corner, "pfd_gain", windows)
        errors, pin_shift = check_pins("pfd_gain", planned, pins[paired])
        lag_error = lag_miss(planned, held[paired], *lags(corner))
        # the fit takes the cases planned within GAIN_FIT_PS; the later edge of a pair reaches
        # the pins a little late, so their errors there reach a little further
        fit_ps = float(np.max(np.abs(errors[np.abs(planned) <= GAIN_FIT_PS])))
        slope, offset, dead_zone = gain_figures(errors, step[paired], fit_ps)
        reach = linear_range(errors, step[paired], slope, offset, fit_ps)
        zero = int(np.nonzero(planned == 0)[0][0])
        if up[paired][zero] <= 0 or dn[paired][zero] <= 0:
            raise BenchError(f"pfd_gain: up {up[paired][zero]} s and dn {dn[paired][zero]} s at zero error")
        ref_alone = GAIN_CASES.index("ref")
        fb_alone = GAIN_CASES.index("fb")
        if up[ref_alone] <= 0 or dn[ref_alone] > 0 or dn[fb_alone] <= 0 or up[fb_alone] > 0:
            raise BenchError(f"pfd_gain: one-sided windows gave up {up[ref_alone]} and dn {dn[ref_alone]} "
                             f"for ref alone, up {up[fb_alone]} and dn {dn[fb_alone]} for fb alone")
        one_sided = max(up[ref_alone], dn[fb_alone])

        # Lock window: split each sign's bracket a few times
        far = far[paired]
        planned_all = planned
        for round_ in range(WINDOW_ROUNDS):
            bounds = window_edges(errors, far)
            probe = []
            for sign in (1, -1):
                low, high = bounds[sign]
                probe += [sign * (low + (high - low) * i / WINDOW_SPLIT) for i in range(1, WINDOW_SPLIT)]
            # the probes are errors at the pins, planned through the pin errors seen so far
            probe = list(plan_errors(probe, planned_all, errors))
            name = f"pfd_window{round_ + 1}"
            deck, windows, t_stop = sweep_deck(corner, drivers, name, probe, WINDOW_PRESET, delay, late=corrections(probe))
            run_deck(deck, corner, name, t_stop, timings)
            _, far_more, _, _, pins, held = window_results(corner, name, windows)
            measured, shift = check_pins(name, probe, pins)
            pin_shift = max(pin_shift, shift)
            lag_error = max(lag_error, lag_miss(probe, held, *lags(corner)))
            errors = np.concatenate([errors, measured])
            planned_all = np.concatenate([planned_all, probe])
            far = np.concatenate([far, far_more])
        bounds = window_edges(errors, far)
    except (BenchError, ValueError, OSError) as err:
        spicekit.fail(str(err))

    low, high = WINDOW_LIMITS_PS
    late, early = bounds[1][1], bounds[-1][1]
    worst = min((late, early), key=lambda w: min(w - low, high - w))

    print(f"window_ps = {worst:.2f}")
    print(f"window_late_ps = {late:.2f}")
    print(f"window_early_ps = {early:.2f}")
    print(f"charge_gain_mv_per_ps = {slope * 1e3:.5f}")
    print(f"one_sided_ps = {one_sided * 1e12:.1f}")
    print(f"one_sided_up_ps = {up[ref_alone] * 1e12:.1f}")
    print(f"one_sided_dn_ps = {dn[fb_alone] * 1e12:.1f}")
    print(f"linear_to_ps = {reach:.0f}")
    print(f"dead_zone_ps = {dead_zone:.2f}")
    print(f"offset_ps = {offset:.2f}")
    print(f"reset_pulse_ps = {min(up[paired][zero], dn[paired][zero]) * 1e12:.1f}")
    print(f"up_dn_mismatch_pct = {pump['mismatch_pct']:.3f}")
    print(f"cp_current_ua = {0.5 * (pump['up'] + pump['down']) * 1e6:.3f}")
    print(f"cp_up_ua = {pump['up'] * 1e6:.3f}")
    print(f"cp_down_ua = {pump['down'] * 1e6:.3f}")
    print(f"cp_down_alone_ua = {pump['down_alone'] * 1e6:.3f}")
    print(f"cp_per_icp = {pump['per_icp']:.4f}")
    print(f"pump_tail_ns = {pump['tail'] * 1e9:.2f}")
    print(f"filter_cap_ff = {pump['cap'] * 1e15:.1f}")
    print(f"droop_1us_mv = {pump['droop'] * 1e3:.3f}")
    print(f"window_shift_ps = {delay * 1e12:.2f}")
    print(f"pin_shift_ps = {pin_shift * 1e12:.3f}")
    print(f"sel_lag_error_ps = {lag_error * 1e12:.3f}")
    print(f"fit_to_ps = {fit_ps:.2f}")
    for name, seconds in timings.items():
        print(f"{name}: {seconds:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
