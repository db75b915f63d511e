"""The bring-up driver: against a small register map in Python, then against the RTL around the model."""
import ctypes
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import simulate  # noqa: E402
from bringup import verdict  # noqa: E402
from sw import shim  # noqa: E402
from sw.shim import BusError, Driver, Status  # noqa: E402

CTRL, STATUS, BAND, COUNT = 0, 1, 2, 3
LOCK, LOST, CAL_FAIL, SEARCHING, BAD_RATIO = 0x01, 0x02, 0x04, 0x08, 0x10
SEARCH_CYCLES = 2866


@pytest.fixture(scope="module")
def library():
    subprocess.run(["make", "-s", "-C", str(ROOT), "sw"], check=True, capture_output=True, text=True)
    return shim.load()


class FakeLogic:
    """The register block of sia_ctrl with a scripted sequence: the search ends `search` reference
    cycles after a start with `band` (or with cal_fail when band is None), and lock follows
    `lock` cycles after the start (never when lock is None)."""

    def __init__(self, band=23, count=115, search=1900, lock=2050):
        self.ctrl = 0x14
        self.status = SEARCHING
        self.band, self.count = 0, 0
        self.result = (band, count)
        self.search, self.lock = search, lock
        self.now = 0
        self.started = 0
        self.writes, self.waits = [], []
        self.reads = 0

    def read(self, address):
        self.reads += 1
        return {CTRL: self.ctrl, STATUS: self.status, BAND: self.band, COUNT: self.count}.get(address, 0)

    def write(self, address, data):
        self.writes.append((address, data))
        if address == CTRL:
            if data >> 3 & 3 == 3:
                self.status |= BAD_RATIO
                return
            restart = data & 1 or (data ^ self.ctrl) & 0x18
            self.ctrl = data & 0x3E
            if restart:
                self.status = self.status & ~(LOCK | CAL_FAIL) | SEARCHING
                self.started = self.now
        elif address == STATUS:
            self.status &= ~(data & (LOST | CAL_FAIL | BAD_RATIO))

    def wait_cycles(self, cycles):
        self.waits.append(cycles)
        self.now += cycles
        elapsed = self.now - self.started
        band, count = self.result
        if self.status & SEARCHING and elapsed >= self.search:
            self.band, self.count = (0, count) if band is None else (band, count)
            if band is None:
                self.status = self.status & ~SEARCHING | CAL_FAIL
        if self.status & SEARCHING and self.lock is not None and elapsed >= self.lock:
            self.status = self.status & ~SEARCHING | LOCK


def driver(library, logic):
    return Driver(logic.read, logic.write, logic.wait_cycles, library)


# the driver on the register map

def test_bring_up_sequence(library):
    logic = FakeLogic()
    device = driver(library, logic)
    assert device.reset() == Status.OK
    assert device.set_ratio(7) == Status.OK
    assert logic.ctrl == 0x0C, "ratio field or auto_relock wrong"
    assert device.band_search() == (Status.OK, 23, 115)
    assert (CTRL, 0x0D) in logic.writes, "no start written"
    assert 2050 <= logic.now < 2050 + 16, f"search returned {logic.now} cycles after the start"
    assert device.wait_lock(100) == (Status.OK, 0)


@pytest.mark.parametrize("ratio, ctrl", [(6, 0x26), (7, 0x2E), (8, 0x36)])
def test_ratio_field_keeps_the_other_bits(library, ratio, ctrl):
    logic = FakeLogic()
    logic.ctrl = 0x26
    assert driver(library, logic).set_ratio(ratio) == Status.OK
    assert logic.ctrl == ctrl


def test_band_search_clears_manual_band(library):
    logic = FakeLogic()
    logic.ctrl = 0x16
    assert driver(library, logic).band_search()[0] == Status.OK
    assert (CTRL, 0x15) in logic.writes


def test_band_search_cal_fail(library):
    logic = FakeLogic(band=None, count=112)
    assert driver(library, logic).band_search() == (Status.CAL_FAIL, 0, 112)
    assert logic.now < 1900 + 16


def test_band_search_waits_the_longest_search(library):
    """A search still running at the logic's longest search is left to lock; an idle logic is a timeout."""
    logic = FakeLogic(search=10**6, lock=None)
    assert driver(library, logic).band_search()[0] == Status.OK
    assert sum(logic.waits) == SEARCH_CYCLES

    idle = FakeLogic(search=10**6, lock=None)
    idle.wait_cycles = lambda cycles: setattr(idle, "status", 0)
    assert driver(library, idle).band_search()[0] == Status.TIMEOUT


def test_wait_lock_counts_reference_cycles(library):
    logic = FakeLogic(lock=1000)
    assert driver(library, logic).wait_lock(5000) == (Status.OK, 1008)
    assert sum(logic.waits) == 1008 and max(logic.waits) == 16


def test_wait_lock_timeout(library):
    logic = FakeLogic(lock=None)
    assert driver(library, logic).wait_lock(100) == (Status.TIMEOUT, 100)
    assert sum(logic.waits) == 100
    assert driver(library, FakeLogic(lock=None)).wait_lock(0) == (Status.TIMEOUT, 0)


def test_lock_lost_reported_once(library):
    logic = FakeLogic()
    logic.status = LOCK | LOST
    device = driver(library, logic)
    assert device.wait_lock(100) == (Status.LOCK_LOST, 0)
    assert logic.writes == [(STATUS, LOST)] and logic.status == LOCK
    assert device.wait_lock(100) == (Status.OK, 0)


def test_wait_lock_cal_fail(library):
    logic = FakeLogic()
    logic.status = CAL_FAIL
    assert driver(library, logic).wait_lock(100) == (Status.CAL_FAIL, 0)


@pytest.mark.parametrize("ratio", [5, 9, 0, -1])
def test_ratio_out_of_range_refused_without_access(library, ratio):
    logic = FakeLogic()
    assert driver(library, logic).set_ratio(ratio) == Status.BAD_RATIO
    assert logic.reads == 0 and logic.writes == []


def test_ratio_refused_by_the_logic(library):
    logic = FakeLogic()
    write = logic.write
    logic.write = lambda address, data: write(address, data | 0x18 if address == CTRL else data)
    assert driver(library, logic).set_ratio(6) == Status.BAD_RATIO
    assert logic.status & BAD_RATIO == 0 and logic.ctrl == 0x14


@pytest.mark.parametrize("value", [-1, 256, None, "3", 3.0, True])
def test_garbled_read_is_a_bus_error(library, value):
    logic = FakeLogic()
    logic.read = lambda address: value
    assert driver(library, logic).set_ratio(7) == Status.BUS_ERROR


@pytest.mark.parametrize("value", [0x54, 0x94, 0x15])
def test_reserved_ctrl_bits_are_a_bus_error(library, value):
    logic = FakeLogic()
    logic.ctrl = value
    assert driver(library, logic).band_search()[0] == Status.BUS_ERROR
    assert logic.writes == []


@pytest.mark.parametrize("value", [0x28, 0x48, 0x81])
def test_reserved_status_bits_are_a_bus_error(library, value):
    logic = FakeLogic()
    logic.status = value
    assert driver(library, logic).wait_lock(100) == (Status.BUS_ERROR, 0)


def test_reserved_band_bits_are_a_bus_error_but_count_has_none(library):
    logic = FakeLogic(band=0x47, count=0xFF)
    assert driver(library, logic).band_search()[0] == Status.BUS_ERROR
    logic = FakeLogic(band=0x3F, count=0xFF)
    assert driver(library, logic).band_search() == (Status.OK, 63, 255)


def test_failed_access_is_a_bus_error(library):
    logic = FakeLogic()

    def refuse(*arguments):
        raise BusError("no acknowledge")

    assert Driver(refuse, logic.write, logic.wait_cycles, library).reset() == Status.BUS_ERROR
    assert Driver(logic.read, refuse, logic.wait_cycles, library).reset() == Status.BUS_ERROR
    assert Driver(logic.read, logic.write, refuse, library).wait_lock(50) == (Status.BUS_ERROR, 0)


def test_write_that_does_not_land_is_a_bus_error(library):
    logic = FakeLogic()
    logic.ctrl = 0x0C
    logic.write = lambda address, data: None
    assert driver(library, logic).reset() == Status.BUS_ERROR


def test_callback_bug_is_raised(library):
    logic = FakeLogic()
    logic.read = lambda address: 1 // 0
    with pytest.raises(ZeroDivisionError):
        driver(library, logic).reset()


def test_bad_arguments(library):
    assert library.sia_open(None) is None
    assert library.sia_open(ctypes.byref(shim.Bus())) is None
    assert library.sia_reset(None) == Status.BAD_ARGUMENT
    assert library.sia_wait_lock(None, 10, None) == Status.BAD_ARGUMENT
    logic = FakeLogic()
    with pytest.raises(ValueError):
        driver(library, logic).wait_lock(-1)
    with pytest.raises(TypeError):
        driver(library, logic).set_ratio("7")


def test_missing_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        shim.load(tmp_path / "absent.so")


def test_verdict():
    assert verdict(None, {"band": 17, "lock_us": 4.13475}) == (["band = 17", "lock_us = 4.1348"], 0)
    assert verdict("band_search returned CAL_FAIL", {"band": 0, "lock_us": None})[1] == 1
    assert verdict(None, {"band": 17, "lock_us": None})[1] == 1
    assert verdict(None, None)[1] == 1


# the driver against the RTL around the model at tt

def simulated(case, folder, ratio=8):
    """(outcome, recorded figures) of one case of tb/bringup.py."""
    figures = folder / "figures.jsonl"

    # under pytest the runner exits on a failed case, so its message is read from the results file
    try:
        simulate.run("bringup", folder, {"BRINGUP_RATIO": str(ratio), "BRINGUP_RESULT": str(figures),
                                         "COCOTB_TEST_FILTER": rf"\.{case}$"})
    except SystemExit:
        pass
    outcome = simulate.outcomes(folder / "results.xml")
    assert list(outcome) == [case], f"cases run: {list(outcome)}"
    entries = [json.loads(line) for line in figures.read_text().splitlines()] if figures.exists() else []
    return outcome[case], {entry.pop("case"): entry for entry in entries}.get(case)


@pytest.mark.parametrize("ratio", [6, 8])
def test_simulated_cold_start(library, tmp_path, ratio):
    outcome, figures = simulated("cold_start", tmp_path, ratio)
    assert outcome is None, outcome
    assert figures["ratio"] == ratio and 0 <= figures["band"] <= 63
    assert 3.5 < figures["lock_us"] <= 5.0


def test_simulated_bad_ratio(library, tmp_path):
    outcome, figures = simulated("bad_ratio", tmp_path)
    assert outcome is None, outcome
    assert (figures["n5"], figures["n9"], figures["code3"]) == ("BAD_RATIO",) * 3


def test_simulated_search_out_of_codes(library, tmp_path):
    outcome, figures = simulated("search_out_of_codes", tmp_path)
    assert outcome is None, outcome
    assert figures["band_search"] == "CAL_FAIL" and figures["band"] == 0


def test_simulated_wait_timeout(library, tmp_path):
    outcome, figures = simulated("wait_timeout", tmp_path)
    assert outcome is None, outcome
    assert (figures["first"], figures["waited"], figures["second"]) == ("TIMEOUT", 100, "OK")


def test_simulated_lock_lost_regained(library, tmp_path):
    outcome, figures = simulated("lock_lost_regained", tmp_path)
    assert outcome is None, outcome
    assert (figures["second"], figures["third"]) == ("LOCK_LOST", "OK")


def test_simulated_unknown_case_runs_nothing(library, tmp_path):
    with pytest.raises(AssertionError, match="cases run"):
        simulated("no_such_case", tmp_path)
