"""Corner, kit cells and ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_L.sp"
KIT_SCHEMATIC = "asap7/netlist/asap7sc7p5t_28_L.cdl"


class BenchError(RuntimeError):
    """A bench that cannot give its figure; `stalled` when ngspice stopped on a time step too small
    anywhere in its log, whatever line came first."""

    def __init__(self, message, stalled=False):
        super().__init__(message)
        self.stalled = stalled


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


class Corner:
    """What signoff hands a command bench through the environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(k)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.name = env["SIGNOFF_CORNER"]
        self.process = env.get("SIGNOFF_PROCESS", "")
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.dir = Path(env["SIGNOFF_DIR"])
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.res_scale = float(env.get("SIGNOFF_RES_SCALE", "1"))
        self.cap_scale = float(env.get("SIGNOFF_CAP_SCALE", "1"))
        self.cwire = float(env.get("SIGNOFF_CWIRE", "0.15e-15"))
        self.sigma_vt1 = float(env.get("SIGNOFF_SIGMA_VT1", "0.015"))
        ratio = env.get("SIGNOFF_RATIO")
        self.ratio = int(round(float(ratio))) if ratio else None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def kit_schematics(names, dest):
    """Write the kit's LVT cells `names` without parasitics, ports in the order of the kit's SPICE.

    Bench drivers use these: the extracted cells' milliohm resistors cost the solver
    far more time than the whole ring. Their devices get the junction areas of our own
    per-fin rule (spice/junction.sp, which every block includes): without any, the driver
    outputs stalled the solver now and then at ff."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    extracted = (root / KIT_NETLIST).read_text()
    text = (root / KIT_SCHEMATIC).read_text()
    lines = ["* kit cells without parasitics, devices renamed for OSDI"]
    for name in names:
        header = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", extracted, re.M | re.I)
        body = re.search(rf"^\.SUBCKT\s+{name}\s[^\n]*\n(.*?)^\.ENDS", text, re.M | re.S | re.I)
        if not header or not body:
            raise BenchError(f"kit cell {name} not found")
        lines.append(f".subckt {name} {header.group(1).strip()}")
        for line in body.group(1).splitlines():
            if re.match(r"^M\S*\s", line):
                line = "N" + line
                line = re.sub(r"\s[Ww]=\S+", "", line)
                fins = re.search(r"\bnfin=(\d+)", line)
                if not fins:
                    raise BenchError(f"kit cell {name}: no fin count in {line.strip()}")
                n = fins.group(1)
                line += f" asej={{jarea({n})}} adej={{jarea({n})}} psej={{jperim({n})}} pdej={{jperim({n})}}"
            lines.append(line)
        lines.append(f".ends {name}")
    Path(dest).write_text("\n".join(lines) + "\n")
    return Path(dest)


def kit_cells(names, dest):
    """Write the kit's LVT cells `names`, with their parasitics, as OSDI devices."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_NETLIST
    if not source.is_file():
        raise BenchError(f"kit netlist {source} is missing")
    text = source.read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", text, re.M | re.S | re.I):
        blocks[match.group(1)] = match.group(0)

    wanted, order = list(names), []
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        if name not in blocks:
            raise BenchError(f"kit cell {name} not in {source}")
        order.append(name)
        joined = re.sub(r"\n\+", " ", blocks[name])
        for call in re.findall(r"^x\S*\s.*\s(\S+)\s*$", joined, re.M | re.I):
            if call in blocks:
                wanted.append(call)

    lines = []
    for name in reversed(order):
        for line in blocks[name].splitlines():
            if re.match(r"^M\S*\s", line):
                line = "N" + line
                line = re.sub(r"\s[Ww]=\S+", "", line)
                line = re.sub(r"\sL=", " l=", line)
            lines.append(line)
    Path(dest).write_text("* kit cells, devices renamed for OSDI\n" + "\n".join(lines) + "\n")
    return Path(dest)


def run(deck, workdir, name, tstop=None, timeout=None):
    """Run one deck in batch mode; raise unless it ran to the end."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path.name, "-o", log_path.name],
                              cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out")
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|singular matrix", l, re.I)
           and "no error" not in l.lower()]
    stalled = any("timestep too small" in l.lower() for l in bad)
    if proc.returncode != 0:
        cause = f": {bad[0].strip()}" if bad else ""
        raise BenchError(f"{name}: ngspice exited {proc.returncode}{cause}; see {log_path}", stalled)
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()} (see {log_path})", stalled)
    if tstop is not None:
        end = measures(log).get("sia_tend")
        if end is None or end < tstop * (1 - 1e-6):
            raise BenchError(f"{name}: transient stopped at {end} of {tstop}; see {log_path}")
    return log


def measures(log):
    """Every 'name = number' line of a log, the last one winning."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return values


def end_marker():
    """Control lines that print the last simulated time as sia_tend."""
    return "let sia_tend = time[length(time)-1]\necho \"sia_tend = $&sia_tend\"\n"


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (x y pairs) as a dict with 'time'."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise BenchError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    # event-driven parts repeat a time point: keep its last sample
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    out = {"time": data[:, 0]}
    for i, name in enumerate(names):
        out[name] = data[:, 2 * i + 1]
    return out


def run_paused(deck, workdir, name, tstop, first, pause):
    """Run one deck in ngspice's pipe mode, stopping at times the caller chooses; raise unless
    every part ran to its stop.

    The deck holds its .tran, with the bound as tstop, and no .control block. At each stop every
    point so far is written to NAME.dat with the deck's .save vectors, and `pause(time)` returns
    the next stop and the commands to give before going on (alter lines), or None to end there.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    saved = re.search(r"^\.save\s+(.*)$", deck, re.M)
    if not saved:
        raise BenchError(f"{name}: the deck saves no vectors")
    vectors = saved.group(1).strip()

    proc = subprocess.Popen(["ngspice", "-p"], cwd=workdir, stdin=subprocess.PIPE,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
    marks = 0

    def send(commands, until):
        # every batch ends on an echo, whose line tells that ngspice has done the batch
        nonlocal marks
        marks += 1
        mark = f"sia_mark_{marks}"
        proc.stdin.write("\n".join(commands + [end_marker().rstrip(), f"echo {mark}"]) + "\n")
        proc.stdin.flush()
        lines = []
        for line in proc.stdout:
            log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise BenchError(f"{name}: ngspice ended before {until:.4g} s; see {log_path}")
        log.flush()
        text = "".join(lines)
        bad = [l for l in lines if re.search(r"\berror\b|aborted|timestep too small|singular matrix", l, re.I)
               and "no error" not in l.lower()]
        stalled = any("timestep too small" in l.lower() for l in bad)
        if bad:
            raise BenchError(f"{name}: {bad[0].strip()} (see {log_path})", stalled)
        end = measures(text).get("sia_tend")
        if end is None or end < until * (1 - 1e-6):
            raise BenchError(f"{name}: transient stopped at {end} of {until}; see {log_path}")
        return end

    with log_path.open("w") as log:
        try:
            at = first
            commands = ["set num_threads=1", f"source {deck_path.name}"]
            go = "run"
            while at is not None:
                # a stop that has fired stays set, so each is deleted before the next
                end = send(commands + [f"stop when time > {at:.6g}", go,
                                       f"wrdata {name}.dat {vectors}"], min(at, tstop))
                go = "resume"
                step = pause(end)
                if step is None:
                    break
                at, extra = step
                if end >= tstop * (1 - 1e-6) or at >= tstop:
                    raise BenchError(f"{name}: a stop at {at:.4g} s lies past the bound {tstop:.4g} s")
                commands = ["delete all", *extra]
        finally:
            if proc.poll() is None:
                try:
                    proc.stdin.write("quit\n")
                    proc.stdin.close()
                except BrokenPipeError:
                    pass
                proc.wait()
    return log_path.read_text(errors="replace")
