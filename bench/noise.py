#!/usr/bin/env python3
"""Random jitter at the 4 GHz lock point: charge kicks on the ring, .noise at the cycle's bias points."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import spicekit  # noqa: E402
from measure import crossings  # noqa: E402
from spicekit import BenchError  # noqa: E402

import model  # noqa: E402
from model import noise as jitter  # noqa: E402

RATIO = 8

# kicked nodes: the mux output, the four stage outputs, stage 2's starved rails (whose ISF
# stands for every stage's rails, moved to that stage's own edges) and the mux's inner nodes
# on the paths that conduct while the ring runs free, which get half as many kicks
MAIN_NODES = ["out", "s1", "s2", "s3", "fb", "xline.xstage2.ph", "xline.xstage2.nf"]
MUX_KICKED = ["na", "nb", "pa1", "pb1"]
RING_NODES = MAIN_NODES + [f"xline.xmux.{n}" for n in MUX_KICKED]
STAGE_OUTPUTS = ["s1", "s2", "s3", "fb"]
STAGE_INPUTS = ["out", "s1", "s2", "s3"]
MUX_NODES = ["na", "nb", "pa1", "pa2", "pb1", "pb2"]


# kicks: 50 aC in a 2 ps triangle, about 1 % of a stage node's charge. A round holds the
# main nodes and two of the mux's inner nodes, 7.85 periods in all, so a main node's 20 kicks
# fall on the 20 phases of an even grid and an inner node's 10 kicks (every other round) on 10;
# the period comes from a short run ahead.
KICKS = 20
CHARGE = 50e-18
KICK_WIDTH = 2e-12
ROUND = len(MAIN_NODES) + 2
SLOT = (ROUND - 2 + 17 / KICKS) / ROUND
# periods after a kick before its shift is read: every ring node has moved by then (reading
# from 0.5 or 0.9 periods gave the same sensitivities within 1 %)
SETTLE = 0.5
WARMUP = 1.5e-9           # the ring starts where the period run left it
REFERENCE = 1.2e-9        # unkicked edges fitted ahead of the first kick
STEP = 1.25e-12           # 200 steps a period at 4 GHz
PERIOD_RUN = 3e-9

# kicks on the starving bias after the ring's: vbn and vbp in turn, 1.55 periods apart so that
# each node's kicks fall on an even grid of 10 phases. A kick on the bias dies away through
# the V-I's diodes with a time constant of about 40 ps, so its shift is read from 1.1 periods
# on. The bias moves every stage's current at once, so its kick is about a ring node's: 60 aC
# is about 2 mV on vbn. At 2 fC the reference stages' edge moved by up to 24 ps, far from
# linear, and at 20 aC the ring's shifts for vbp scattered by half their mean.
BIAS_NODES = ["vbn", "vbp"]
BIAS_KICKS = 10
BIAS_CHARGE = 60e-18
BIAS_SPACING = 1.5 + 1 / (2 * BIAS_KICKS)
BIAS_SETTLE = 1.1

# period's sensitivity to the starving bias, from steps on vbn and vbp after the kicks
BIAS_STEP = 2e-3
BIAS_PERIODS = 3

# .noise: bias points a cycle and the frequencies of the white and flicker fit
BIAS_POINTS = 20
FREQS = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9)

SAVED_EDGES = ["out", "s1", "s2", "s3", "fb", "clk_out"]


def stage_nodes(k):
    return f"xline.xstage{k}.ph", f"xline.xstage{k}.nf"


def saved_bias():
    nodes = ["vbp", "vbn", "hi", "lo", "ref", "vctrl"]
    for k in range(1, 5):
        nodes += list(stage_nodes(k))
    nodes += [f"xline.xmux.{n}" for n in MUX_NODES]
    nodes += [f"xbuf.{n}" for n in BUFFER_INNER]
    return nodes


# Kick plan

def kick_plan(period_guess, kicks=KICKS, offset=0.0):
    """(node, time, sign) of every ring, buffer and bias kick, the time the ring's kicks end
    and the time the bias kicks end.

    Ring kicks go one a slot, the nodes in turn; a buffer kick sits half a slot later, since
    it moves one output edge and not the ring. A node's kicks alternate in sign, which puts
    opposite signs on neighbouring phases of its grid, so the shifts nearly cancel and the
    ring's phase stays close to the plan. `offset` moves every kick by that part of a period.
    """
    slot = SLOT * period_guess
    ring, buffer = [], []
    inner = RING_NODES[len(MAIN_NODES):]
    for r in range(kicks):
        pair = inner[:2] if r % 2 == 0 else inner[2:]
        for i, node in enumerate(MAIN_NODES + pair):
            j = r * ROUND + i
            t = WARMUP + j * slot + offset * period_guess
            sign = (1 if r % 2 == 0 else -1) if node in MAIN_NODES else (1 if r % 4 < 2 else -1)
            ring.append((node, t, sign))
            buffer.append((BUFFER_NODES[j % len(BUFFER_NODES)], t + slot / 2, 1))
    end = WARMUP + len(ring) * slot
    bias = []
    for j in range(len(BIAS_NODES) * BIAS_KICKS):
        node = BIAS_NODES[j % len(BIAS_NODES)]
        sign = 1 if (j // len(BIAS_NODES)) % 2 == 0 else -1
        bias.append((node, end + period_guess + (j * BIAS_SPACING + offset) * period_guess, sign))
    return ring, buffer, bias, end, bias[-1][1] + BIAS_SPACING * period_guess


def triangles(kicks, charge=CHARGE, width=KICK_WIDTH):
    """PWL of (time, sign) kicks of `charge` each, in triangles `width` wide."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for t, sign in sorted(kicks):
        points += [(t, 0.0), (t + width / 2, sign * peak), (t + width, 0.0)]
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def bias_steps(t_start, period_guess):
    """PWL of the vbn and vbp steps and the windows over which each one's period is read."""
    hold = (BIAS_PERIODS + 1) * period_guess
    edge = 5e-12
    n_on, n_off = t_start, t_start + hold
    p_on, p_off = n_off + period_guess, n_off + period_guess + hold

    def pwl(on, off):
        return (f"PWL(0 0 {on:.9g} 0 {on + edge:.9g} {BIAS_STEP:.6g} "
                f"{off:.9g} {BIAS_STEP:.6g} {off + edge:.9g} 0)")

    windows = {"vbn": (n_on + period_guess, n_off), "vbp": (p_on + period_guess, p_off),
               "before": (t_start - 3 * period_guess, t_start)}
    return pwl(n_on, n_off), pwl(p_on, p_off), windows, p_off + period_guess


# Kick deck


def static_levels(band, vdd):
    """hi, lo and the band bits through kit inverters."""
    lines = ["Vhi hi_src 0 0",
             "Xhi 0 vdd hi_src hi INVx1_ASAP7_75t_L",
             "Vlo lo_src 0 {vdd}",
             "Xlo 0 vdd lo_src lo INVx1_ASAP7_75t_L"]
    for i in range(6):
        level = 0 if band >> i & 1 else vdd
        lines += [f"Vb{i} b{i}_src 0 {level:.6g}", f"Xb{i} 0 vdd b{i}_src b{i} INVx1_ASAP7_75t_L"]
    return lines

def kick_deck(corner, kit, band, vctrl, period_guess, charge=CHARGE, step=STEP, name="noise_kicks",
              plain=False, start=None, offset=0.0):
    """The ring at the lock point with its kicks and bias steps; `plain` leaves both out and
    runs PERIOD_RUN alone."""
    vdd = corner.vdd
    ring, buffer, bias, end, bias_end = kick_plan(period_guess, offset=offset)
    step_n, step_p, windows, t_stop = bias_steps(bias_end + 3 * period_guess, period_guess)
    # a whole number of ps, so that the end time the log prints in six digits reads as reached
    t_stop = math.ceil(t_stop / 1e-12) * 1e-12
    if plain:
        ring, buffer, bias, step_n, step_p, t_stop = [], [], [], "0", "0", PERIOD_RUN
    lines = [
        f"* Siatick random jitter: charge kicks on the free-running ring at {corner.name}",
        corner.includes().rstrip(),
        f".include {kit}",
        f".include {ROOT / 'spice' / 'sia_line.sp'}",
        ".options method=trap klu abstol=1e-10",
        "",
        "* supply and the lock point's control voltage",
        "Vdd vdd 0 {vdd}",
        f"Vhold hold 0 {vctrl:.6g}",
        "Rhold hold vctrl 1k",
        "",
        "* static inputs through kit inverters: sel low, selb high, ref low, the band",
        *static_levels(band, vdd),
        "Vref ref_src 0 {vdd}",
        "Xref 0 vdd ref_src ref INVx1_ASAP7_75t_L",
    ]
    lines += [
        "",
        "* ring and its bias; the bias steps sit between the V-I and the stages",
        "Xline ref lo hi out s1 s2 s3 fb vbp vbn b0 b1 b2 b3 b4 b5 vdd 0 sia_line",
        "Xvi vctrl hi vbp_vi vbn_vi vdd vdd 0 sia_vi",
        f"Vstepn vbn vbn_vi {step_n}",
        f"Vstepp vbp vbp_vi {step_p}",
        "",
        "* ring loads: output buffer, counter clock, prescaler, detector flop",
        "Xbuf fb clk_out vdd 0 sia_buf",
        "Cload clk_out 0 20f",
        "Xctrload 0 vdd out ctrload INVx1_ASAP7_75t_L",
        "Xprescload 0 vdd s2 prescload INVx1_ASAP7_75t_L",
        "Xpfdload 0 vdd fb pfdload INVx1_ASAP7_75t_L",
        "",
        "* charge kicks into each node",
    ]
    charges = {node: charge * BIAS_CHARGE / CHARGE for node in BIAS_NODES}
    for i, node in enumerate(RING_NODES + BUFFER_NODES + BIAS_NODES):
        kicks = [(t, sign) for n, t, sign in ring + buffer + bias if n == node]
        if kicks:
            lines.append(f"Ikick{i} 0 {node} {triangles(kicks, charges.get(node, charge))}")
    saved = ["fb"] if plain else SAVED_EDGES + saved_bias()
    vectors = " ".join(f"v({n})" for n in saved)
    if start:
        # every node as the period run left it, so the ring starts in its steady cycle
        initial = [".ic " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(start.items()))]
    else:
        initial = [".ic v(out)=0 v(s1)={vdd} v(s2)=0 v(s3)={vdd} v(fb)=0"]
    lines += [
        "",
        *initial,
        *([] if plain else [f".save {vectors}"]),
        "",
        ".control",
        f"tran {step:.4g} {t_stop:.9g} 0 {step:.4g}",
        f"wrdata {name}.dat {vectors}",
        *(["set filetype=ascii", f"write {name}.raw"] if plain else []),
        spicekit.end_marker().rstrip(),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    plan = dict(ring=ring, buffer=buffer, bias=bias, end=end, bias_end=bias_end, windows=windows,
                t_stop=t_stop, saved=saved, charge=charge, charges=charges, step=step)
    return "\n".join(lines), plan


def read_columns(path, names):
    """wrdata columns as a dict, read fast; every vector must span the same times."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    values = np.array(path.read_text().split(), dtype=float)
    width = 2 * len(names)
    if values.size == 0 or values.size % width:
        raise BenchError(f"{path}: {values.size} numbers do not fill rows of {width}")
    data = values.reshape(-1, width)
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    out = {"time": data[:, 0]}
    for i, name in enumerate(names):
        out[name] = data[:, 2 * i + 1]
    return out


# Kick shifts

def edge_series(wave, nodes, level):
    """Rising and falling crossings of each node, keyed (node, edge)."""
    return {(n, e): crossings(wave["time"], wave[n], level, e) for n in nodes for e in ("rise", "fall")}


def residuals(edges, start, stop):
    """Each series' edges less a line fitted to the edges in [start, stop): one period shared
    by every series, and an offset for each.

    Returns (times, residuals) pooled over the series, and the fitted period.
    """
    keys = list(edges)
    rows, values = [], []
    for i, key in enumerate(keys):
        t = edges[key]
        fit = t[(t >= start) & (t < stop)]
        if fit.size < 4:
            raise ValueError(f"{key}: {fit.size} unkicked edges to fit, 4 needed")
        for n, value in enumerate(fit):
            rows.append([n] + [1.0 if j == i else 0.0 for j in range(len(keys))])
            values.append(value)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    period, offsets = float(solution[0]), solution[1:]
    times, res = [], []
    for t0, key in zip(offsets, keys):
        t = edges[key]
        index = np.round((t - t0) / period)
        times.append(t)
        res.append(t - (t0 + index * period))
    order = np.argsort(np.concatenate(times))
    return np.concatenate(times)[order], np.concatenate(res)[order], period


def detrend(times, res, start, stop, degree=3):
    """Residuals less a polynomial in time fitted to all of them from start to stop.

    The ring's period still creeps after the start (floating nodes of the bank settle over
    hundreds of ns), by 70 fs over the 50 ns of kicks at tt. The kicks' alternating signs keep
    their own sum from building a trend of that kind.
    """
    inside = (times >= start) & (times < stop)
    if inside.sum() <= degree + 1:
        raise ValueError("too few edges to fit the drift")
    scale = stop - start
    coefficients = np.polyfit((times[inside] - start) / scale, res[inside], degree)
    return res - np.polyval(coefficients, (times - start) / scale)


def kick_shifts(times, res, kicks, period, settle=SETTLE, reference=None):
    """Phase shift that each kick leaves, from the pooled residuals.

    A kick's shift is the mean residual of the edges from `settle` periods after it up to
    the next kick, less that of the window before it. `reference` is the window ahead of the
    first kick (default: the 0.3 periods before it).
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must increase")
    if np.any(np.diff(kicks) <= settle * period):
        raise ValueError("kicks come closer than the settling time")
    start, stop = reference if reference else (kicks[0] - 0.3 * period, kicks[0])
    windows = [(start, stop)]
    ends = np.append(kicks[1:], kicks[-1] + (settle + 0.3) * period)
    windows += [(k + settle * period, e) for k, e in zip(kicks, ends)]
    levels = []
    for a, b in windows:
        inside = res[(times >= a) & (times < b)]
        if inside.size == 0:
            raise ValueError(f"no settled edge between {a:.4g} and {b:.4g} s")
        levels.append(float(np.mean(inside)))
    return np.diff(levels)


def buffer_shifts(fb_edges, out_edges, kicks, base_window, edge="rise"):
    """Change of the buffer's delay on the first `edge` output edge after each kick.

    fb_edges and out_edges map "rise" and "fall" to crossing times. The delay of an output
    edge is measured from the latest input edge of the same kind; its unkicked value is the
    median over base_window. Kicks that moved an edge of the other kind give 0 here.
    """
    a, b = base_window
    delays, shifts = {}, np.zeros(len(kicks))
    for kind in ("rise", "fall"):
        out = out_edges[kind]
        inputs = fb_edges[kind]
        index = np.searchsorted(inputs, out) - 1
        valid = index >= 0
        delay = np.full(out.shape, np.nan)
        delay[valid] = out[valid] - inputs[index[valid]]
        base = delay[(out >= a) & (out < b)]
        if base.size < 3 or np.any(np.isnan(base)):
            raise ValueError(f"{kind}: {base.size} unkicked buffer edges")
        delays[kind] = (out, delay - np.median(base))
    for j, t in enumerate(kicks):
        first = {kind: out[out > t] for kind, (out, _) in delays.items()}
        if any(f.size == 0 for f in first.values()):
            raise ValueError(f"no buffer edge after the kick at {t:.4g} s")
        kind = min(first, key=lambda k: first[k][0])
        if kind == edge:
            out, delay = delays[kind]
            shifts[j] = delay[np.searchsorted(out, t, side="right")]
    if np.any(np.isnan(shifts)):
        raise ValueError("a buffer edge has no input edge ahead of it")
    return shifts


def kick_phases(times, rises, period):
    """Phase of each time after the latest rising edge of the kicked ring's own fb.

    The kicks move the ring by many ps in all, so a phase counted from the unkicked edges
    would drift.
    """
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a kick comes before the first ring edge")
    return ((times - rises[index]) / period) % 1.0


def node_isf(plan, shifts, node, rises, period, points=None, kicks="ring"):
    """h = dt/dq of one node on an even grid of `points` phases (BIAS_POINTS unless given)
    from fb's rising edge."""
    entries = [(t, s * sign) for (n, t, sign), s in zip(plan[kicks], shifts) if n == node]
    if len(entries) < 3:
        raise ValueError(f"{node}: {len(entries)} kicks")
    phases = kick_phases([t + KICK_WIDTH / 2 for t, _ in entries], rises, period)
    h = np.array([s for _, s in entries]) / plan["charges"].get(node, plan["charge"])
    return jitter.on_grid(phases, h, points or BIAS_POINTS), phases, h


def edge_lag(edges, reference, window, period):
    """How far `edges` trail `reference` within window, as a fraction of the period in [0, 1)."""
    a = edges[(edges >= window[0]) & (edges < window[1])]
    b = reference[(reference >= window[0]) & (reference < window[1])]
    if a.size == 0 or b.size == 0:
        raise ValueError("no edge to align in the window")
    angle = 2 * np.pi * (a - b[0]) / period
    return float((np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0)


def shift_grid(values, phase):
    """A grid over one cycle delayed by `phase` (periodic, linear)."""
    points = len(values)
    grid = np.arange(points) / points
    return np.interp((grid - phase) % 1.0, grid, values, period=1.0)


# Device copies at the bias points

DEVICE = re.compile(r"^(N\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(nmos_lvt|pmos_lvt)\s+l=(\S+)\s+nfin=(\d+)", re.I)


def devices(block):
    """Devices of one spice/ block: name, drain, gate, source, bulk, model, l, nfin."""
    path = ROOT / "spice" / f"{block}.sp"
    found = []
    for line in path.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            name, d, g, s, b, kind, length, fins = match.groups()
            found.append(dict(name=name.lower(), d=d, g=g, s=s, b=b, model=kind,
                              l=length, nfin=int(fins)))
    if not found:
        raise BenchError(f"no devices read from {path}")
    return found


def inner_nodes(block, ports):
    """Nets of one spice/ block's devices other than its ports, in the order they first appear."""
    nodes = []
    for device in devices(block):
        for net in (device["d"], device["g"], device["s"], device["b"]):
            if net not in ports and net not in nodes:
                nodes.append(net)
    return nodes


# the buffer's inner nets come from its netlist, so a change of its stages is followed here
BUFFER_INNER = inner_nodes("sia_buf", ("in", "out", "vdd", "vss"))
BUFFER_NODES = [f"xbuf.{n}" for n in BUFFER_INNER] + ["clk_out"]


def ring_devices():
    """(block copy, device, node map) of every device whose noise enters the ring or the buffer."""
    out = []
    for k in range(1, 5):
        ph, nf = stage_nodes(k)
        nodes = dict(**{"in": STAGE_INPUTS[k - 1], "out": STAGE_OUTPUTS[k - 1]},
                     ph=ph, nf=nf, vbp="vbp", vbn="vbn", vdd="vdd", vss="0")
        out += [(f"stage{k}", d, nodes) for d in devices("sia_stage")]
    nodes = dict(ref="ref", fb="fb", sel="lo", selb="hi", out="out", vdd="vdd", vss="0",
                 **{n: f"xline.xmux.{n}" for n in MUX_NODES})
    out += [("mux", d, nodes) for d in devices("sia_mux")]
    nodes = dict(**{"in": "fb", "out": "clk_out"}, vdd="vdd", vss="0",
                 **{n: f"xbuf.{n}" for n in BUFFER_INNER})
    out += [("buffer", d, nodes) for d in devices("sia_buf")]
    return out


def refline_devices():
    """(block copy, device, node map) of the two reference stages."""
    out = []
    chain = ["ref", "xrefline.ref_n", "ref_shaped"]
    for k in (1, 2):
        nodes = dict(**{"in": chain[k - 1], "out": chain[k]}, ph=f"xrefline.xstage{k}.ph",
                     nf=f"xrefline.xstage{k}.nf", vbp="vbp", vbn="vbn", vdd="vdd", vss="0")
        out += [(f"refstage{k}", d, nodes) for d in devices("sia_stage")]
    return out


def copy_name(block, device, point):
    return f"n{block}_{device['name']}_{point:02d}"


def device_deck(corner, wave, times, members=None, raw_name="noise_devices"):
    """One .noise deck: every ring, mux and buffer device (or `members`) at each bias point, its
    drain current read through a zero-volt source and summed by a chain of CCVSs."""
    members = ring_devices() if members is None else members
    lines = [
        f"* Siatick random jitter: drain current noise at the ring's bias points at {corner.name}",
        corner.includes().rstrip(),
        f".include {ROOT / 'spice' / 'junction.sp'}",
        "* sparse solver: KLU breaks .noise",
        ".options abstol=1e-10",
        "",
        "* noise input, not connected to any device",
        "Vin nin 0 dc 0 ac 1",
        "Rin nin 0 1k",
        "",
    ]
    chain = "0"
    for block, device, nodes in members:
        lines.append(f"* {block} {device['name']}")
        for m, t in enumerate(times):
            name = copy_name(block, device, m)
            volts = {}
            for port in ("d", "g", "s", "b"):
                net = nodes[device[port]]
                volts[port] = 0.0 if net == "0" else (corner.vdd if net == "vdd" else
                                                      float(np.interp(t, wave["time"], wave[net])))
            tag = name[1:]
            fins = device["nfin"]
            lines += [
                f"Vd_{tag} d_{tag} 0 {volts['d']:.6g}",
                f"Vm_{tag} d_{tag} dm_{tag} 0",
                f"Vg_{tag} g_{tag} 0 {volts['g']:.6g}",
                f"Vs_{tag} s_{tag} 0 {volts['s']:.6g}",
                f"Vb_{tag} b_{tag} 0 {volts['b']:.6g}",
                f"{name} dm_{tag} g_{tag} s_{tag} b_{tag} {device['model']} l={device['l']} "
                f"nfin={fins} asej={{jarea({fins})}} adej={{jarea({fins})}} "
                f"psej={{jperim({fins})}} pdej={{jperim({fins})}}",
                f"H_{tag} h_{tag} {chain} Vm_{tag} 1",
            ]
            chain = f"h_{tag}"
    low, high = FREQS[0], FREQS[-1]
    decades = round(math.log10(high / low))
    lines += [
        "",
        ".control",
        f"noise v({chain}) Vin dec 1 {low:g} {high:g} 1",
        "setplot noise1",
        "set filetype=ascii",
        f"write {raw_name}.raw",
        ".endc",
        ".end",
        "",
    ]
    if decades + 1 != len(FREQS):
        raise BenchError("the noise frequencies must be whole decades")
    return "\n".join(lines)


def read_raw(path):
    """Vectors of an ascii raw file (one plot) as a dict of arrays; repeated names keep the first."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text(errors="replace")
    head = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.M)
    start = text.find("Variables:\n")
    values = text.find("\nValues:\n")
    if not head or not points or start < 0 or values < 0:
        raise BenchError(f"{path}: not an ascii raw file")
    count, rows = int(head.group(1)), int(points.group(1))
    names = [line.split()[1].lower() for line in text[start:values].splitlines()[1:count + 1]]
    numbers = text[values + len("\nValues:\n"):].split()
    if len(names) != count or len(numbers) != rows * (count + 1):
        raise BenchError(f"{path}: {len(numbers)} values for {rows} points of {count} vectors")
    table = np.array(numbers, dtype=float).reshape(rows, count + 1)[:, 1:]
    out = {}
    for i, name in enumerate(names):
        out.setdefault(name, table[:, i])
    return out


def device_noise(raw, times, members=None):
    """White density and flicker coefficient of every device at every bias point."""
    members = ring_devices() if members is None else members
    freqs = raw.get("frequency")
    if freqs is None or freqs.size != len(FREQS):
        raise BenchError("the device noise run gave no frequency vector of the planned length")
    table, worst = {}, 0.0
    for block, device, _ in members:
        white, flicker = [], []
        for m in range(len(times)):
            name = "onoise_" + copy_name(block, device, m)
            if name not in raw:
                raise BenchError(f"{name} is missing from the device noise run")
            s_w, k, misfit = jitter.fit_flicker(freqs, raw[name] ** 2)
            white.append(s_w)
            flicker.append(k)
            worst = max(worst, misfit)
        table[(block, device["name"])] = (np.array(white), np.array(flicker))
    return table, worst


# vctrl path and pump

WIDE_FREQS = (1e3, 1e11, 5)     # from, to, points a decade



def stage_loads(wave, t_bias):
    """The ring's four heads and feet as static devices on vbp and vbn, at the stages' mean rails
    (phl, nfl) over the cycle."""
    ph = np.mean([np.interp(t_bias, wave["time"], wave[stage_nodes(k)[0]]) for k in range(1, 5)])
    nf = np.mean([np.interp(t_bias, wave["time"], wave[stage_nodes(k)[1]]) for k in range(1, 5)])
    heads = "\n".join(
        f"Nhead{k} phl vbp vdd vdd pmos_lvt l=40n nfin=40 asej={{jarea(40)}} adej={{jarea(40)}} "
        f"psej={{jperim(40)}} pdej={{jperim(40)}}\n"
        f"Nfoot{k} nfl vbn 0 0 nmos_lvt l=40n nfin=40 asej={{jarea(40)}} adej={{jarea(40)}} "
        f"psej={{jperim(40)}} pdej={{jperim(40)}}" for k in range(1, 5))
    return ph, nf, heads

def bias_deck(corner, kit, vctrl, kn, kp, wave, t_bias, held):
    """.noise of the V-I onto the period through vbn and vbp, of the V-I's own noise as
    currents into vbn and vbp held at `held` (their mean levels over the cycle), and of the
    pump with both sides on, at the lock point. The ring's heads and feet load vbp and vbn."""
    vdd = corner.vdd
    low, high, per = WIDE_FREQS
    ph, nf, heads = stage_loads(wave, t_bias)
    return f"""* Siatick random jitter: V-I and pump noise at the lock point at {corner.name}
{corner.includes()}.include {kit}
.include {ROOT / 'spice' / 'junction.sp'}
* sparse solver: KLU breaks .noise
.options abstol=1e-10

* supply and static levels
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* V-I at the lock point, its outputs into the four stages' heads and feet
Vctrl vctrl 0 {vctrl:.6g} ac 1
Xvi vctrl hi vbp vbn vdd vdd 0 sia_vi
Vph phl 0 {ph:.6g}
Vnf nfl 0 {nf:.6g}
{heads}
Cvbp vbp 0 {{cwire}}
Cvbn vbn 0 {{cwire}}

* period per cycle in ps: dT/dvbn vbn + dT/dvbp vbp
Eperiodn tn 0 vbn 0 {kn * 1e12:.6g}
Eperiod tper tn vbp 0 {kp * 1e12:.6g}

* pump with both sides on, as in the reset overlap, into vctrl held at the lock point
Vforce force 0 {vctrl:.6g} ac 1
Vmeter force vcp 0
Xvicp force hi vbpcp vbncp icpcp vdd 0 sia_vi
Xcp hi lo hi lo hi lo icpcp vcp vdd 0 sia_cp
Hpump hp 0 Vmeter 1

* V-I's noise as currents into vbn and vbp, both held at their levels
Xvin vctrl hi vbpheld vbnheld vdd vdd 0 sia_vi
Vbnheld vbnheld 0 {held["vbn"]:.6g}
Vbpheld vbpheld 0 {held["vbp"]:.6g}
Hvbn hvbn 0 Vbnheld 1
Hvbp hvbp 0 Vbpheld 1

.control
noise v(tper) Vctrl dec 1 {FREQS[0]:g} {FREQS[-1]:g}
setplot noise1
wrdata noise_vi.dat onoise_spectrum inoise_spectrum
noise v(hp) Vforce dec 1 {FREQS[0]:g} {FREQS[-1]:g}
setplot noise3
wrdata noise_pump.dat onoise_spectrum
noise v(hvbn) Vctrl dec {per} {low:g} {high:g}
setplot noise5
wrdata noise_vin.dat onoise_spectrum
noise v(hvbp) Vctrl dec {per} {low:g} {high:g}
setplot noise7
wrdata noise_vip.dat onoise_spectrum
.endc
.end
"""


# Reference stages

# The reference stages are a driven delay line, so a kick moves one edge and nothing after it.
# Every reference cycle takes one kick at a set time after the source's edge, and the change
# of ref_shaped's rising edge gives h at that time. The stage nodes' grid spans the kit driver,
# both stages and the output crossing; the bias grid starts 120 ps ahead, as a kick on the
# bias takes up to 200 ps to die away. The reference runs at 1 GHz to halve the run; its
# first two cycles run at 500 MHz, and the delay there is printed beside the 1 GHz delay.
# The unkicked delay creeps by up to 4 fs a cycle as the banks' floating switch nodes settle,
# so every REF_EVERY-th cycle goes unkicked and the shifts are read against those.
REF_NODES = ["xrefline.ref_n", "ref_shaped", "xrefline.xstage1.ph", "xrefline.xstage1.nf",
             "xrefline.xstage2.ph", "xrefline.xstage2.nf"]
REF_GRID = np.arange(10) * 10e-12
REF_BIAS_GRID = -120e-12 + np.arange(14) * 15e-12
REF_PERIOD = 1e-9
REF_SLOW = 2            # cycles at 500 MHz
REF_QUIET = 4           # unkicked cycles at 1 GHz ahead of the kicks
REF_EDGE = 20e-12
REF_EVERY = 8


def refline_plan():
    """(node, offset) of each kick, the kick of every cycle after the 500 MHz ones (None where
    a cycle goes unkicked), and the source's falling edges, which launch ref_shaped's rising
    edges."""
    kicks = [(n, t) for n in REF_NODES for t in REF_GRID]
    kicks += [(n, t) for n in BIAS_NODES for t in REF_BIAS_GRID]
    cycles = [None] * REF_QUIET
    for i, kick in enumerate(kicks):
        if i % (REF_EVERY - 1) == 0 and i:
            cycles.append(None)
        cycles.append(kick)
    cycles.append(None)
    start = 2 * REF_PERIOD
    edges = list(start + np.arange(REF_SLOW) * 2 * REF_PERIOD)
    first = edges[-1] + 2 * REF_PERIOD
    edges += list(first + np.arange(len(cycles)) * REF_PERIOD)
    return kicks, cycles, np.array(edges)


def refline_source(edges, vdd):
    """PWL of the reference source, high between cycles: it falls at each edge and rises half
    the cycle later (half of 1 ns or of 2 ns)."""
    points = [(0.0, vdd)]
    for i, t in enumerate(edges):
        half = (edges[i + 1] - t) / 2 if i + 1 < len(edges) else REF_PERIOD / 2
        points += [(t, vdd), (t + REF_EDGE, 0.0), (t + half, 0.0), (t + half + REF_EDGE, vdd)]
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def time_grid(edges):
    """A PWL of zeros with a point at every kick's start, peak and end in every cycle."""
    offsets = np.union1d(REF_GRID, REF_BIAS_GRID)
    corners = np.concatenate([offsets - KICK_WIDTH / 2, offsets, offsets + KICK_WIDTH / 2])
    times = np.sort((np.asarray(edges)[:, None] + corners[None, :]).ravel())
    return "PWL(0 0 " + " ".join(f"{t:.9g} 0" for t in times) + ")"


def refline_deck(corner, kit, band, vctrl, wave, t_bias, charge=CHARGE, step=STEP):
    """The reference stages at the lock point, with their loads and one kick a cycle."""
    vdd = corner.vdd
    kicks, cycles, edges = refline_plan()
    ph, nf, heads = stage_loads(wave, t_bias)
    lines = [
        f"* Siatick random jitter: charge kicks on the reference stages at {corner.name}",
        corner.includes().rstrip(),
        f".include {kit}",
        f".include {ROOT / 'spice' / 'sia_line.sp'}",
        ".options method=trap klu abstol=1e-10",
        "",
        "* supply, the lock point's control voltage and the static levels",
        "Vdd vdd 0 {vdd}",
        f"Vhold hold 0 {vctrl:.6g}",
        "Rhold hold vctrl 1k",
        *static_levels(band, vdd),
    ]
    lines += [
        "",
        "* bias, loaded by the ring's heads and feet at the cycle's mean rails",
        "Xvi vctrl hi vbp vbn vdd vdd 0 sia_vi",
        f"Vph phl 0 {ph:.6g}",
        f"Vnf nfl 0 {nf:.6g}",
        heads,
        "Cvbp vbp 0 {2*cwire}",
        "Cvbn vbn 0 {2*cwire}",
        "",
        "* kit-driven reference with the retiming latches and the divider as kit inverter loads",
        f"Vrefsrc refsrc 0 {refline_source(edges, vdd)}",
        "Xrefdrv 0 vdd refsrc ref INVx1_ASAP7_75t_L",
        "Xsyncload 0 vdd ref syncload INVx1_ASAP7_75t_L",
        "Xdivload 0 vdd ref divload INVx1_ASAP7_75t_L",
        "Cref ref 0 {cwire}",
        "Xrefline ref ref_shaped vbp vbn b0 b1 b2 b3 b4 b5 vdd 0 sia_refline",
        "",
        "* ref_shaped's loads: the mux while it injects, the counter and the detector",
        "Xmux ref_shaped lo hi lo muxout vdd 0 sia_mux",
        "Xmuxload 0 vdd muxout muxload INVx1_ASAP7_75t_L",
        "Xctrload 0 vdd ref_shaped ctrload INVx1_ASAP7_75t_L",
        "Xpfdload 0 vdd ref_shaped pfdload INVx1_ASAP7_75t_L",
        "",
        "* every cycle gets the time points of every kick, so that the solver's steps near the",
        "* edge do not depend on which node is kicked or on the cycle's length (without this the",
        "* kicks read 0.1 ps apart wherever they overlapped the driver's edge)",
        f"Vgrid grid 0 {time_grid(edges)}",
        "Rgrid grid 0 1k",
        "",
        "* one charge kick a cycle",
    ]
    charges = {node: charge * BIAS_CHARGE / CHARGE for node in BIAS_NODES}
    for i, node in enumerate(REF_NODES + BIAS_NODES):
        times = [(t0 + kick[1] - KICK_WIDTH / 2, 1) for kick, t0 in zip(cycles, edges[REF_SLOW:])
                 if kick and kick[0] == node]
        lines.append(f"Ikick{i} 0 {node} {triangles(times, charges.get(node, charge))}")
    saved = ["ref", "xrefline.ref_n", "ref_shaped", "vbp", "vbn"] + REF_NODES[2:]
    vectors = " ".join(f"v({n})" for n in saved)
    t_stop = math.ceil((edges[-1] + REF_PERIOD / 2) / 1e-12) * 1e-12
    lines += [
        "",
        f".save {vectors}",
        ".control",
        f"tran {step:.4g} {t_stop:.9g} 0 {8 * step:.4g}",
        f"wrdata noise_refline.dat {vectors}",
        spicekit.end_marker().rstrip(),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    plan = dict(kicks=kicks, cycles=cycles, edges=edges, saved=saved, t_stop=t_stop,
                charge=charge, charges=charges)
    return "\n".join(lines), plan


def refline_shifts(rises, plan):
    """The first unkicked 1 GHz delay of ref_shaped's rising edge after its source edge, the
    shift each kick left (in the order of plan["kicks"]), the 500 MHz delay less the 1 GHz one
    and the baseline's largest bend. Each shift is read against the unkicked delay interpolated
    between unkicked cycles."""
    edges = plan["edges"]
    index = np.searchsorted(rises, edges)
    if np.any(index >= rises.size):
        raise ValueError("a reference edge has no rising ref_shaped edge after it")
    delays = rises[index] - edges
    if np.any(delays > REF_PERIOD / 2):
        raise ValueError("a rising ref_shaped edge came more than half a cycle late")
    fast, cycles = delays[REF_SLOW:], plan["cycles"]
    if len(cycles) != fast.size:
        raise ValueError(f"{fast.size} cycles at 1 GHz where the plan has {len(cycles)}")
    # the first 1 GHz cycle follows a 500 MHz one, so it is left out of the baseline
    quiet = np.array([i for i, kick in enumerate(cycles) if kick is None and i > 0])
    if quiet.size < 3:
        raise ValueError("three unkicked cycles are needed for the baseline")
    # each unkicked delay against the line through its neighbours, a bound on the baseline's
    # own error
    share = (quiet[1:-1] - quiet[:-2]) / (quiet[2:] - quiet[:-2])
    line = fast[quiet[:-2]] + share * (fast[quiet[2:]] - fast[quiet[:-2]])
    bend = float(np.max(np.abs(fast[quiet[1:-1]] - line)))
    if bend > 10e-15:
        raise ValueError(f"the unkicked delay bends by {bend * 1e15:.3g} fs between unkicked cycles")
    base = np.interp(np.arange(fast.size), quiet, fast[quiet])
    shifts = {kick: fast[i] - base[i] for i, kick in enumerate(cycles) if kick is not None}
    first = float(fast[quiet[0]])
    return (first, np.array([shifts[k] for k in plan["kicks"]]), float(delays[REF_SLOW - 1] - first),
            bend)


def refline_isf(plan, shifts):
    """h = dt/dq of each kicked node on its grid of offsets after the source's edge."""
    isf = {}
    for node in REF_NODES + BIAS_NODES:
        values = [s for (n, _), s in zip(plan["kicks"], shifts) if n == node]
        isf[node] = np.array(values) / plan["charges"].get(node, plan["charge"])
    return isf


def run_past_gmin(deck, workdir, name, tstop=None):
    """As spicekit.run, letting a singular matrix at the operating point through when gmin
    stepping then completed (the starved rails float until the ring starts)."""
    try:
        return spicekit.run(deck, workdir, name, tstop=tstop)
    except BenchError:
        log = (Path(workdir) / f"{name}.log").read_text(errors="replace")
        bad = [line for line in log.splitlines()
               if re.search(r"\berror\b|aborted|timestep too small|failed", line, re.I)]
        if bad or "gmin stepping completed" not in log.lower():
            raise
        end = spicekit.measures(log).get("sia_tend")
        if tstop is not None and (end is None or end < tstop * (1 - 1e-6)):
            raise
        return log


def wide_spectrum(path):
    """Frequencies and density (A^2/Hz) of a current noise run over WIDE_FREQS."""
    low, high, per = WIDE_FREQS
    points = round(math.log10(high / low) * per) + 1
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (points, 2):
        raise BenchError(f"{path}: {data.shape} where {points} rows of 2 were due")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise BenchError(f"{path}: a density is not positive and finite")
    return data[:, 0], data[:, 1] ** 2


def spectra(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (len(FREQS), 2 * columns):
        raise BenchError(f"{path}: {data.shape} where {len(FREQS)} rows of {2 * columns} were due")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


# The estimate

def free_period(corner, deck, plan, workdir):
    """Period over the last half of the plain run, and every node voltage at its end."""
    run_past_gmin(deck, workdir, "noise_period", tstop=plan["t_stop"])
    wave = read_columns(workdir / "noise_period.dat", plan["saved"])
    rises = crossings(wave["time"], wave["fb"], corner.vdd / 2, "rise")
    rises = rises[rises > PERIOD_RUN / 2]
    if rises.size < 4:
        raise BenchError(f"{rises.size} ring edges in the second half of the period run")
    state = read_raw(Path(workdir) / "noise_period.raw")
    if "time" not in state or abs(state["time"][-1] - plan["t_stop"]) > 1e-15:
        raise BenchError("the period run's state was not written at its end")
    # node voltages only, named v(node); the devices' own inner nodes carry a '#'
    start = {}
    for name, values in state.items():
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match:
            start[match.group(1)] = float(values[-1])
    if "fb" not in start or len(start) < 20:
        raise BenchError(f"the period run's state holds {len(start)} node voltages")
    return float(np.mean(np.diff(rises))), start


def estimate(corner, kit, params, band, workdir, overlap, seed=1, step=STEP, charge=CHARGE,
             offset=0.0):
    """rj_ps at the lock point of ratio 8 in `band`, a table by source and the phase noise.

    overlap is the detector's reset overlap, for which both pump sides are on each cycle.
    Returns the figures to print.
    """
    figures = {}
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vctrl = model.lock_vctrl(params, RATIO, band)

    # the free-running period, so that the kicks land on their phases
    deck, plan = kick_deck(corner, kit, band, vctrl, params.t_ref / RATIO, name="noise_period",
                           plain=True, step=step)
    guess, start = free_period(corner, deck, plan, workdir)
    deck, plan = kick_deck(corner, kit, band, vctrl, guess, start=start, step=step, charge=charge,
                           offset=offset)
    run_past_gmin(deck, workdir, "noise_kicks", tstop=plan["t_stop"])
    wave = read_columns(workdir / "noise_kicks.dat", plan["saved"])
    level = corner.vdd / 2

    # period, origin and the unkicked edges
    ring_edges = edge_series(wave, ["out", "s1", "s2", "s3", "fb"], level)
    first = plan["ring"][0][1]
    times, res, period = residuals(ring_edges, first - REFERENCE, first)
    fb_rise = ring_edges[("fb", "rise")]
    origin = float(fb_rise[fb_rise < first][-1])
    kicks = [t for _, t, _ in plan["ring"]]
    res = detrend(times, res, first - REFERENCE, plan["bias_end"])
    shifts = kick_shifts(times, res, kicks, period)
    bias_kicks = [t for _, t, _ in plan["bias"]]
    bias_shifts = kick_shifts(times, res, bias_kicks, period, settle=BIAS_SETTLE,
                              reference=(kicks[-1] + SETTLE * period, bias_kicks[0]))

    np.savetxt(workdir / "kicks.txt",
               np.column_stack([[RING_NODES.index(n) for n, _, _ in plan["ring"]], kicks,
                                kick_phases(np.array(kicks) + KICK_WIDTH / 2, fb_rise, period),
                                [sign * plan["charge"] for _, _, sign in plan["ring"]], shifts]),
               header="node (index into " + " ".join(RING_NODES) + ") time_s phase charge_c shift_s")
    isf = {}
    for node in RING_NODES:
        isf[node], _, _ = node_isf(plan, shifts, node, fb_rise, period)
    np.savetxt(workdir / "isf_ring.txt", np.column_stack([np.arange(BIAS_POINTS) / BIAS_POINTS]
                                                           + [isf[n] * 1e-3 for n in RING_NODES]),
               header="phase " + " ".join(RING_NODES) + " (ps/fC)")

    for node in BIAS_NODES:
        isf[node], _, _ = node_isf(plan, bias_shifts, node, fb_rise, period, points=BIAS_KICKS,
                                   kicks="bias")
    np.savetxt(workdir / "isf_bias.txt", np.column_stack([np.arange(BIAS_KICKS) / BIAS_KICKS]
                                                           + [isf[n] * 1e-3 for n in BIAS_NODES]),
               header="phase " + " ".join(BIAS_NODES) + " (ps/fC)")

    clk = {e: crossings(wave["time"], wave["clk_out"], level, e) for e in ("rise", "fall")}
    fb_edges = {e: ring_edges[("fb", e)] for e in ("rise", "fall")}
    buffer_kicks = [t for _, t, _ in plan["buffer"]]
    delays = buffer_shifts(fb_edges, clk, buffer_kicks, (first - REFERENCE, first))
    for node in BUFFER_NODES:
        isf[node], _, _ = node_isf(plan, delays, node, fb_rise, period, kicks="buffer")

    # stage k's rails: stage 2's, moved to stage k's own output edges (the head acts on the
    # rising output, the foot on the falling one)
    window = (first - REFERENCE, first)
    for k in (1, 3, 4):
        out = STAGE_OUTPUTS[k - 1]
        for i, edge in ((0, "rise"), (1, "fall")):
            lag = edge_lag(ring_edges[(out, edge)], ring_edges[("s2", edge)], window, period)
            isf[stage_nodes(k)[i]] = shift_grid(isf[stage_nodes(2)[i]], lag)
            moved = np.interp(origin + (np.arange(200) / 200 - lag) * period, wave["time"],
                              wave[stage_nodes(2)[i]])
            own = np.interp(origin + np.arange(200) / 200 * period, wave["time"],
                            wave[stage_nodes(k)[i]])
            figures[f"noise_rail_check_stage{k}_mv"] = max(
                figures.get(f"noise_rail_check_stage{k}_mv", 0.0), float(np.max(np.abs(own - moved))) * 1e3)

    # drain current noise at the bias points of one unkicked cycle
    bias_times = origin + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    spicekit.run(device_deck(corner, wave, bias_times), workdir, "noise_devices")
    noise_table, misfit = device_noise(read_raw(workdir / "noise_devices.raw"), bias_times)
    figures["noise_fit_misfit_pct"] = misfit * 100

    # period's sensitivity to the starving bias
    rises = fb_rise
    def mean_period(window):
        inside = rises[(rises >= window[0]) & (rises < window[1])]
        if inside.size < 3:
            raise BenchError(f"{inside.size} fb edges in a bias-step window")
        return float(np.mean(np.diff(inside)))
    before = mean_period(plan["windows"]["before"])
    kn = (mean_period(plan["windows"]["vbn"]) - before) / BIAS_STEP
    kp = (mean_period(plan["windows"]["vbp"]) - before) / BIAS_STEP

    cycle = origin + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    held = {n: float(np.mean(np.interp(cycle, wave["time"], wave[n]))) for n in BIAS_NODES}
    run_past_gmin(bias_deck(corner, kit, vctrl, kn, kp, wave, origin, held), workdir, "noise_bias")
    freqs, (vi_out, vi_in) = spectra(workdir / "noise_vi.dat", 2)
    _, (pump,) = spectra(workdir / "noise_pump.dat", 1)
    currents = {n: wide_spectrum(workdir / f"noise_vi{n[2]}.dat") for n in BIAS_NODES}

    # reference stages: one kick a cycle, then their devices' noise at the kick grid's times
    deck, ref_plan = refline_deck(corner, kit, band, vctrl, wave, origin, charge=charge, step=step)
    run_past_gmin(deck, workdir, "noise_refline", tstop=ref_plan["t_stop"])
    ref_wave = read_columns(workdir / "noise_refline.dat", ref_plan["saved"])
    ref_rises = crossings(ref_wave["time"], ref_wave["ref_shaped"], level, "rise")
    ref_delay, ref_shifts, rate_check, bend = refline_shifts(ref_rises, ref_plan)
    figures["noise_refline_baseline_bend_fs"] = bend * 1e15
    ref_isf = refline_isf(ref_plan, ref_shifts)
    np.savetxt(workdir / "isf_refline.txt",
               np.column_stack([[(REF_NODES + BIAS_NODES).index(n) for n, _ in ref_plan["kicks"]],
                                [t for _, t in ref_plan["kicks"]], ref_shifts]),
               header="node (index into " + " ".join(REF_NODES + BIAS_NODES) + ") offset_s shift_s")
    figures["noise_refline_delay_ps"] = ref_delay * 1e12
    figures["noise_refline_rate_check_fs"] = rate_check * 1e15
    ref_times = ref_plan["edges"][REF_SLOW + 1] + REF_GRID
    ref_members = refline_devices()
    spicekit.run(device_deck(corner, ref_wave, ref_times, ref_members, "noise_refline_devices"),
                 workdir, "noise_refline_devices")
    ref_table, ref_misfit = device_noise(read_raw(workdir / "noise_refline_devices.raw"), ref_times,
                                         ref_members)
    figures["noise_fit_misfit_pct"] = max(misfit, ref_misfit) * 100
    gain = float(vi_out[0] / vi_in[0]) * 1e-12
    slope = model.ring_slope(params, band, vctrl)
    figures["noise_period_kn_ps_per_mv"] = kn * 1e9
    figures["noise_period_kp_ps_per_mv"] = kp * 1e9
    figures["noise_slope_check_pct"] = 100 * (gain / abs(slope) - 1)

    device_rows = []
    sources, detail = build_sources(isf, noise_table, period, freqs, vi_out, pump, params,
                                    overlap, device_rows)
    sources += reference_sources(ref_isf, ref_table, device_rows)
    vi_sources, vi_detail = bias_sources(isf, ref_isf, currents, period, freqs, vi_out)
    sources += vi_sources
    detail.update(vi_detail)
    with open(workdir / "noise_devices.txt", "w") as table:
        table.write("device white_fs_per_cycle flicker_a_fs\n")
        for row in device_rows:
            table.write(f"{row[0]} {row[1]:.4g} {row[2]:.4g}\n")
    G = model.loop_gain(params, RATIO, band, vctrl)
    table, total, f, densities, detector = jitter.jitter_by_source(sources, RATIO, G, slope,
                                                                   params.t_ref, seed=seed)
    write_spectra(workdir / "phase_noise.csv", f, densities, RATIO / params.t_ref)

    figures["noise_period_ps"] = period * 1e12
    figures["noise_kick_fc"] = CHARGE * 1e15
    figures["noise_g"] = G
    for name, value in table.items():
        figures[f"rj_{name}_ps"] = value * 1e12
    for name, value in detail.items():
        figures[name] = value
    figures["noise_detector_error_ps"] = detector * 1e12
    figures["rj_ps"] = total * 1e12
    return figures


def device_isf(isf, device, nodes):
    """h of the drain less h of the source.

    Of the mux's inner nodes that were not kicked, pa2 hangs on out through its PMOS held on by
    the low reference, so it takes out's ISF, and pb2 sits at vdd behind the PMOS that selb
    holds off, so it takes none.
    """
    def h(net):
        if net in ("0", "vdd", "xline.xmux.pb2"):
            return np.zeros(BIAS_POINTS)
        if net == "xline.xmux.pa2":
            return isf["out"]
        return isf[net]

    return h(nodes[device["d"]]) - h(nodes[device["s"]])


def build_sources(isf, noise_table, period, freqs, vi_period_ps, pump_current, params, overlap,
                  device_rows):
    """Noise sources of the loop, each with white and flicker parts."""
    groups = {"ring_rails": [], "ring_inverters": [], "mux": [], "buffer": []}
    for block, device, nodes in ring_devices():
        white, flicker = noise_table[(block, device["name"])]
        if block == "buffer":
            # output rising edges only: the kicks that moved a falling edge gave 0
            h = isf[nodes[device["d"]]]
            groups["buffer"].append((h, white, flicker))
            continue
        h = device_isf(isf, device, nodes)
        if block == "mux":
            groups["mux"].append((h, white, flicker))
        elif device["name"] in ("nhead", "nfoot"):
            groups["ring_rails"].append((h, white, flicker))
        else:
            groups["ring_inverters"].append((h, white, flicker))

    rows = []
    for block, device, nodes in ring_devices():
        white, flicker = noise_table[(block, device["name"])]
        h = isf[nodes[device["d"]]] if block == "buffer" else device_isf(isf, device, nodes)
        rows.append((f"{block}.{device['name']}", math.sqrt(jitter.white_variance(h, white, period)) * 1e15,
                     abs(jitter.flicker_gain(h, flicker, period)) * 1e15))
    device_rows.extend(rows)

    detail, sources = {}, []
    for name, members in groups.items():
        white = sum(jitter.white_variance(h, w, period) for h, w, _ in members)
        flicker = sum(jitter.flicker_gain(h, k, period) ** 2 for h, _, k in members)
        detail[f"noise_{name}_white_fs"] = math.sqrt(white) * 1e15
        if white > 0:
            detail[f"noise_{name}_corner_mhz"] = flicker / white / (2 * period) / 1e6
        if name == "mux":
            # the injected edge: one edge of the mux's own noise, half a cycle's worth
            sources.append(jitter.Source("mux", "injection", white / 2, 0.0))
            sources.append(jitter.Source("mux_ring", "period", white, flicker))
        elif name == "buffer":
            sources.append(jitter.Source(name, "edge", white, flicker))
        else:
            sources.append(jitter.Source(name, "period", white, flicker))

    # the V-I's own sources come from the bias kicks (bias_sources); the steps' static figure
    # is kept beside them
    s_w, _, _ = jitter.fit_flicker(freqs, (np.asarray(vi_period_ps) * 1e-12) ** 2)
    detail["noise_vi_static_white_fs"] = math.sqrt(s_w / (2 * period)) * 1e15

    # pump: both sides on for the reset overlap each reference cycle, onto Cf
    p_w, p_k, _ = jitter.fit_flicker(freqs, np.asarray(pump_current) ** 2)
    sources.append(jitter.Source("pump", "vctrl", p_w / 2 * overlap / params.cf ** 2,
                                 p_k * (overlap / params.cf) ** 2))
    detail["noise_pump_ua_rms"] = math.sqrt(p_w * 1e9) * 1e6
    return sources, detail


def reference_sources(ref_isf, ref_table, device_rows):
    """The reference stages' own devices on the injected edge, white and flicker."""
    step = REF_GRID[1] - REF_GRID[0]
    white = flicker = 0.0

    def h(net):
        return np.zeros(REF_GRID.size) if net in ("0", "vdd") else ref_isf[net]

    for block, device, nodes in refline_devices():
        s_w, k = ref_table[(block, device["name"])]
        h_dev = h(nodes[device["d"]]) - h(nodes[device["s"]])
        w = 0.5 * float(np.sum(h_dev ** 2 * s_w)) * step
        a = float(np.sum(h_dev * np.sqrt(k))) * step
        device_rows.append((f"{block}.{device['name']}", math.sqrt(w) * 1e15, abs(a) * 1e15))
        white += w
        flicker += a ** 2
    return [jitter.Source("reference_stages", "reference", white, flicker)]


def bias_sources(isf, ref_isf, currents, period, freqs, vi_period_ps):
    """The V-I's noise, as currents into vbn and vbp, on the ring's periods and on the
    reference stages' edge.

    The ring's white part folds the current's density at the cycle's harmonics through the
    bias kicks' sensitivity, which is why the current noise runs to 100 GHz. The two currents
    come from different devices (vbn's from the mirror, the fixed part and its diode, vbp's
    from the second diode and its mirror), so they add in power. The ring's and the reference
    stages' shares of the same currents are taken as independent.
    """
    detail = {}
    ring_white = ring_flicker = ref_white = ref_flicker = static = 0.0
    harmonics = BIAS_KICKS // 2 - 1
    step = REF_BIAS_GRID[1] - REF_BIAS_GRID[0]
    for node in BIAS_NODES:
        f, density = currents[node]
        low = f <= 1e9 * (1 + 1e-9)
        s_w, k, _ = jitter.fit_flicker(f[low], density[low])
        at = np.exp(np.interp(np.log(np.arange(1, harmonics + 1) / period), np.log(f), np.log(density)))
        ring_white += jitter.folded_variance(isf[node], s_w, at, period)
        ring_flicker += jitter.flicker_gain(isf[node], np.full(BIAS_KICKS, k), period) ** 2
        white_part = np.maximum(density - k / f, density * 1e-6)
        ref_white += jitter.edge_variance(ref_isf[node], step, f, white_part)
        ref_flicker += (float(np.sum(ref_isf[node])) * step) ** 2 * k
        static += (float(np.mean(isf[node])) * period) ** 2 * s_w
        detail[f"noise_{node}_current_pa"] = math.sqrt(s_w) * 1e12
        detail[f"noise_{node}_harmonics_pct"] = 100 * (at[-1] / s_w - 1)
    s_static, _, _ = jitter.fit_flicker(freqs, (np.asarray(vi_period_ps) * 1e-12) ** 2)
    # the kicks' mean sensitivity with the currents against the steps' period density, at low f
    detail["noise_vi_kick_check_pct"] = 100 * (static / s_static - 1)
    detail["noise_vi_white_fs"] = math.sqrt(ring_white) * 1e15
    detail["noise_vi_corner_mhz"] = ring_flicker / ring_white / (2 * period) / 1e6
    detail["noise_vi_reference_white_fs"] = math.sqrt(ref_white) * 1e15
    return [jitter.Source("vi_bias", "period", ring_white, ring_flicker),
            jitter.Source("vi_reference", "reference", ref_white, ref_flicker)], detail


def write_spectra(path, freqs, densities, f_carrier):
    names = list(densities)
    total = sum(densities.values())
    columns = [freqs] + [jitter.phase_noise_dbc(np.maximum(densities[n], 1e-60), f_carrier)
                         for n in names] + [jitter.phase_noise_dbc(np.maximum(total, 1e-60), f_carrier)]
    keep = freqs > 0
    np.savetxt(path, np.column_stack(columns)[keep], delimiter=",", fmt="%.6g",
               header="frequency_hz," + ",".join(names) + ",total (dBc/Hz, model)", comments="")


# Checks of the kicks, run by hand: half the step, twice the charge, phases moved

def compare(reference, kicks):
    """Per ring node: rms of h against the reference run's, and the rms of the difference kick
    by kick, both over the reference's rms; and the largest phase mismatch of matched kicks."""
    a, b = np.loadtxt(reference, ndmin=2), np.loadtxt(kicks, ndmin=2)
    if a.shape != b.shape or a.shape[1] != 5 or np.any(a[:, 0] != b[:, 0]):
        raise BenchError(f"{reference} and {kicks} hold different kick plans")
    out = {}
    for i, node in enumerate(RING_NODES):
        x, y = a[a[:, 0] == i], b[b[:, 0] == i]
        hx, hy = x[:, 4] / x[:, 3], y[:, 4] / y[:, 3]
        scale = float(np.sqrt(np.mean(hx ** 2)))
        mismatch = np.abs((x[:, 2] - y[:, 2] + 0.5) % 1.0 - 0.5)
        out[node] = (float(np.sqrt(np.mean(hy ** 2))) / scale,
                     float(np.sqrt(np.mean((hy - hx) ** 2))) / scale, float(mismatch.max()))
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="params.toml of the model bench at this corner")
    parser.add_argument("band", type=int)
    parser.add_argument("overlap", type=float, help="the detector's reset overlap, s")
    parser.add_argument("--reference", help="kicks.txt of a run to compare with, kick by kick")
    parser.add_argument("--half-step", action="store_true")
    parser.add_argument("--double-charge", action="store_true")
    parser.add_argument("--offset", type=float, default=0.0, help="kicks moved by this part of a period")
    args = parser.parse_args()
    corner = spicekit.Corner()
    kit = corner.dir / "model_drivers.sp"
    if not kit.is_file():
        raise BenchError(f"{kit} is missing: run in a model bench's folder")
    figures = estimate(corner, kit, model.Params.load(args.params), args.band, corner.dir / "check",
                       args.overlap, step=STEP / 2 if args.half_step else STEP,
                       charge=2 * CHARGE if args.double_charge else CHARGE, offset=args.offset)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.reference:
        for node, (ratio, difference, mismatch) in compare(args.reference, corner.dir / "check" / "kicks.txt").items():
            print(f"{node}: rms ratio {ratio:.3f}, kick-by-kick difference {difference:.3f} of the rms, "
                  f"phases within {mismatch:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        spicekit.fail(str(error))
