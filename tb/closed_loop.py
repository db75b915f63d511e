"""sia_ctrl in Icarus with its loops closed around the sampled model, one reference slot at a time."""
import math

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import logic_checks
import model

SLOT_PS = 2000
CLK_DELAY_PS = 250    # reference edge to clk edge through the divider
FAR_DELAY_PS = 500    # reference edge to far settling in the detector
RETIME_PS = 1000      # reference falling edge, where the counter retimes park, inject and the pump

CONTROLS = ("band", "r", "park", "inject", "cp_en", "preset", "bias_en")
WATCHED = CONTROLS + ("lock", "irq")


class ClosedLoop:
    """Drives clk, cnt_clk and far from the model, and feeds the model the logic's outputs.

    The logic's controls are sampled at each reference falling edge and act from the next slot on,
    as sia_ctr retimes them. clk toggles on every reference edge (ref/2), so it stops with the
    reference. cnt_clk is the ring divided by 16, its edges spread evenly over each slot.
    """

    def __init__(self, dut, params, ratio=8):
        self.dut = dut
        self.params = params
        self.loop = model.Mdll(params, ratio)
        self.reference = True
        self.phase = lambda slot: 0.0
        self.far_forced = lambda slot: False
        self.slot = 0
        self.cnt_phase = 0.0          # cnt_clk half periods, fraction of the next edge
        self.latched = None
        self.outputs = {}
        self.changes = []             # (time in ps, name, value) of every watched output
        self.released_ps = None
        self.trace = []               # (time in ps, band, vctrl, error, far) per slot
        self.tasks = []
        self.reference_changes = []   # (time in ps, on) where the reference stopped or came back
        self.far_samples = []         # (time in ps, far) at every clk rising edge

    # outputs

    def value(self, name):
        try:
            return int(getattr(self.dut, name).value)
        except ValueError:
            return None

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            now = self.value(name)
            self.outputs[name] = now
            self.changes.append((get_sim_time("ps"), name, now))

    def first_change(self, name, value, after_ps=0):
        return logic_checks.first_change(self.changes, name, value, after_ps)

    # slot driver

    async def _drive(self):
        dut = self.dut
        clk = 0
        cnt_clk = 0
        far_level = 0
        while True:
            controls = self.latched
            if controls["r"] is not None and 6 + controls["r"] != self.loop.ratio and controls["r"] != 3:
                vctrl = self.loop.vctrl
                self.loop = model.Mdll(self.params, 6 + controls["r"])
                self.loop.vctrl = vctrl
            reference = self.reference
            if not self.reference_changes or self.reference_changes[-1][1] != reference:
                self.reference_changes.append((get_sim_time("ps"), reference))
            cycle = self.loop.step(controls["band"], bias=bool(controls["bias_en"]), preset=bool(controls["preset"]),
                                   park=bool(controls["park"]), inject=bool(controls["inject"]),
                                   pump=bool(controls["cp_en"]), reference=reference,
                                   reference_phase=self.phase(self.slot) if reference else 0.0)
            far = bool(cycle.far) or bool(self.far_forced(self.slot))
            self.trace.append((get_sim_time("ps"), controls["band"], self.loop.vctrl, cycle.error, far))

            events = [(FAR_DELAY_PS, "far"), (RETIME_PS, "retime")]
            if reference:
                events.append((CLK_DELAY_PS, "clk"))
            halves = cycle.ring_cycles / 8.0
            if halves > 0:
                edge = math.floor(self.cnt_phase) + 1
                while edge <= self.cnt_phase + halves:
                    offset = round((edge - self.cnt_phase) / halves * SLOT_PS)
                    events.append((min(max(offset, 1), SLOT_PS - 1), "cnt"))
                    edge += 1
                self.cnt_phase = (self.cnt_phase + halves) % 2.0
            events.sort(key=lambda event: event[0])

            elapsed = 0
            for offset, kind in events:
                if offset > elapsed:
                    await Timer(offset - elapsed, "ps")
                    elapsed = offset
                if kind == "clk":
                    clk ^= 1
                    dut.clk.value = clk
                    if clk:
                        self.far_samples.append((get_sim_time("ps"), far_level))
                elif kind == "cnt":
                    cnt_clk ^= 1
                    dut.cnt_clk.value = cnt_clk
                elif kind == "far":
                    far_level = int(far)
                    dut.far.value = far_level
                else:
                    self.latched = {name: self.outputs.get(name) for name in CONTROLS}
            await Timer(SLOT_PS - elapsed, "ps")
            self.slot += 1

    # start and register port

    async def start(self, reset_slots=4, hold_write=None):
        """Reset, then release rst_n between clk edges. Returns once the reset is released.

        hold_write = (address, data) holds a write on the port through the reset and the first
        three clk edges after it, so it lands on the first edge on which the logic runs.
        """
        dut = self.dut
        dut.rst_n.value = 0
        dut.wen.value = 0 if hold_write is None else 1
        dut.addr.value = 0 if hold_write is None else hold_write[0]
        dut.wdata.value = 0 if hold_write is None else hold_write[1]
        dut.far.value = 0
        dut.cnt_clk.value = 0
        dut.clk.value = 0
        await Timer(1, "ps")
        for name in WATCHED:
            self.outputs[name] = self.value(name)
            self.tasks.append(cocotb.start_soon(self._watch(name)))
        self.latched = {name: self.outputs.get(name) for name in CONTROLS}
        await Timer(SLOT_PS - 1, "ps")
        self.tasks.append(cocotb.start_soon(self._drive()))
        await Timer(reset_slots * SLOT_PS + 1500, "ps")
        dut.rst_n.value = 1
        self.released_ps = get_sim_time("ps")
        if hold_write is not None:
            await self.clk_cycles(3)
            await FallingEdge(dut.clk)
            dut.wen.value = 0

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def write(self, address, data):
        await FallingEdge(self.dut.clk)
        self.dut.addr.value = address
        self.dut.wdata.value = data
        self.dut.wen.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.wen.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk)
        self.dut.addr.value = address
        await Timer(1, "ps")
        return self.value("rdata")

    async def clk_cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def slots(self, count):
        await Timer(count * SLOT_PS, "ps")

    async def wait_for(self, name, value, limit_slots):
        """Wait until an output holds a value, checking every slot. True if it did within the limit."""
        for _ in range(limit_slots):
            if self.outputs.get(name) == value:
                return True
            await Timer(SLOT_PS, "ps")
        return self.outputs.get(name) == value
