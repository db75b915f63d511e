#!/usr/bin/env python3
"""Bring-up of sia_ctrl by the C++ driver, around the loop model at tt.

Run as a script it runs the driver's cold start, prints band = B and lock_us = X and exits 0, or
says why not and exits 1. cocotb imports the same file as the test module.
"""
import argparse
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.task import bridge, resume

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402

CTRL, STATUS, BAND, COUNT = 0, 1, 2, 3
LOCK, LOST, CAL_FAIL, SEARCHING, BAD_RATIO = 0x01, 0x02, 0x04, 0x08, 0x10
CTRL_RESET = 0x14

US = 1_000_000  # ps
LOCK_TIMEOUT = 2500  # reference cycles, 5 us


def tt_table():
    from model.params import load_current
    return load_current(simulate.ROOT / "model" / "params_tt.toml")


class Port:
    """The driver's register bus and reference-cycle wait, each a blocking call on the simulated clock.

    garble, when set, rewrites the data of every write, as a broken bus would.
    """

    def __init__(self, loop):
        self.loop = loop
        self.writes = []
        self.garble = None
        self.read = resume(self._read)
        self.write = resume(self._write)
        self.wait_cycles = resume(self._wait)

    async def _read(self, address):
        return await self.loop.read(address)

    async def _write(self, address, data):
        if self.garble is not None:
            data = self.garble(address, data)
        self.writes.append((address, data))
        await self.loop.write(address, data)

    async def _wait(self, cycles):
        await self.loop.slots(cycles)


def driver_for(loop):
    from sw.shim import Driver
    port = Port(loop)
    return Driver(port.read, port.write, port.wait_cycles), port


def now_us(loop):
    return (get_sim_time("ps") - loop.released_ps) / US


async def started(dut, params):
    """The loop out of reset, with the logic running; the bench owns rst_n, the driver does not."""
    from closed_loop import ClosedLoop
    loop = ClosedLoop(dut, params, 8)
    await loop.start()
    await loop.clk_cycles(2)
    return loop


def search_vctrl(loop):
    """vctrl while the search counted: the last slot before the park."""
    parked = loop.first_change("park", 1)
    slots = [entry for entry in loop.trace if parked is None or entry[0] < parked]
    return slots[-1][2] if slots else loop.loop.vctrl


def record(dut, case, **figures):
    dut._log.info("%s: %s", case, ", ".join(f"{name} {value}" for name, value in figures.items()))
    path = os.environ.get("BRINGUP_RESULT")
    if path:
        with open(path, "a") as out:
            out.write(json.dumps({"case": case, **figures}) + "\n")


@cocotb.test()
async def cold_start(dut):
    from logic_checks import search_bands
    from sw.shim import Status
    ratio = int(os.environ.get("BRINGUP_RATIO", "8"))
    loop = await started(dut, tt_table())
    driver, _ = driver_for(loop)

    def bring_up():
        calls = {"reset": driver.reset(), "set_ratio": driver.set_ratio(ratio)}
        calls["band_search"], band, count = driver.band_search()
        calls["search_us"] = now_us(loop)
        calls["wait_lock"], waited = driver.wait_lock(LOCK_TIMEOUT)
        calls["locked_us"] = now_us(loop)
        return calls, band, count, waited

    calls, band, count, waited = await bridge(bring_up)()
    lock_pin = loop.first_change("lock", 1)
    lock_us = None if lock_pin is None else (lock_pin - loop.released_ps) / US
    record(dut, "cold_start", ratio=ratio, band=band, count=count, lock_us=lock_us, waited_cycles=waited,
           **{name: value.name if isinstance(value, Status) else round(value, 4) for name, value in calls.items()})
    for name in ("reset", "set_ratio", "band_search", "wait_lock"):
        assert calls[name] == Status.OK, f"{name} returned {calls[name].name}"
    assert lock_us is not None, "lock never rose"
    assert band == loop.outputs["band"] and await loop.read(BAND) == band, f"band {band} is not the logic's"
    expected = search_bands(loop.params, ratio, search_vctrl(loop))
    assert band in expected, f"band {band}, expected {sorted(expected)}"
    assert loop.outputs["r"] == ratio - 6


@cocotb.test()
async def bad_ratio(dut):
    """N = 5 and 9 are refused by the driver without a bus write. A bus that turns the ratio field
    into 3 is refused by the logic, and the driver reports that as a bad ratio too."""
    from sw.shim import Status
    loop = await started(dut, tt_table())
    driver, port = driver_for(loop)
    low, high = await bridge(lambda: (driver.set_ratio(5), driver.set_ratio(9)))()
    assert (low, high) == (Status.BAD_RATIO, Status.BAD_RATIO), f"{low.name}, {high.name}"
    assert port.writes == [], f"bus writes {port.writes}"

    port.garble = lambda address, data: data | 0x18 if address == CTRL else data
    garbled = await bridge(lambda: driver.set_ratio(7))()
    record(dut, "bad_ratio", n5=low.name, n9=high.name, code3=garbled.name, writes=port.writes)
    assert garbled == Status.BAD_RATIO, garbled.name
    assert await loop.read(STATUS) & BAD_RATIO == 0, "bad_ratio left set"
    assert await loop.read(CTRL) == CTRL_RESET and loop.outputs["r"] == 2, "the refused write changed CTRL"


@cocotb.test()
async def search_out_of_codes(dut):
    """Code 0 at 3.5 GHz with vctrl at mid-rail, N = 8, as in the logic bench: the search runs out
    of codes and the driver returns cal_fail on band 0."""
    from logic_checks import retuned
    from sw.shim import Status
    base = tt_table()
    params, _, _ = retuned(base, 0, base.v_preset, 3.5e9)
    loop = await started(dut, params)
    driver, _ = driver_for(loop)

    def search():
        return driver.reset(), driver.set_ratio(8), driver.band_search(), driver.wait_lock(100)

    reset, ratio, (status, band, count), (waited_status, waited) = await bridge(search)()
    record(dut, "search_out_of_codes", band_search=status.name, band=band, count=count,
           wait_lock=waited_status.name, at_us=round(now_us(loop), 4))
    assert (reset, ratio) == (Status.OK, Status.OK)
    assert status == Status.CAL_FAIL, status.name
    assert band == 0 and count < 128, f"band {band}, count {count}"
    assert waited_status == Status.CAL_FAIL and waited == 0, f"{waited_status.name} after {waited} cycles"
    assert loop.first_change("cp_en", 1) is None, "injected into an unreachable band"


@cocotb.test()
async def wait_timeout(dut):
    """A wait of 100 reference cycles during the search times out after exactly 100, and a
    second wait then finds the lock."""
    from sw.shim import Status
    loop = await started(dut, tt_table())
    driver, _ = driver_for(loop)

    def waits():
        driver.set_ratio(7)
        before = get_sim_time("ps")
        first = driver.wait_lock(100)
        spent = (get_sim_time("ps") - before) / 2000
        return first, spent, driver.wait_lock(LOCK_TIMEOUT)

    (first, waited), spent, (second, relocked) = await bridge(waits)()
    record(dut, "wait_timeout", first=first.name, waited=waited, slots=spent, second=second.name,
           second_waited=relocked)
    assert first == Status.TIMEOUT and waited == 100, f"{first.name} after {waited} cycles"
    assert 100 <= spent <= 130, f"{spent} reference cycles of model time"
    assert second == Status.OK and loop.outputs["lock"] == 1, second.name


@cocotb.test()
async def lock_lost_regained(dut):
    """Locked at N = 8, the reference is moved 300 ps a cycle off until lock drops, as in the logic
    bench. The driver reports the loss once and then waits for the relock under auto_relock."""
    from sw.shim import Status
    loop = await started(dut, tt_table())
    driver, _ = driver_for(loop)

    async def disturb():
        loop.phase = lambda slot: 300e-12
        dropped = await loop.wait_for("lock", 0, 500)
        loop.phase = lambda slot: 0.0
        return dropped, get_sim_time("ps")

    def run():
        opening = (driver.reset(), driver.band_search()[0])
        locked = driver.wait_lock(LOCK_TIMEOUT)
        dropped, since = resume(disturb)()
        return opening, locked, dropped, since, driver.wait_lock(LOCK_TIMEOUT), driver.wait_lock(LOCK_TIMEOUT)

    opening, (locked, _), dropped, since, (lost, _), (regained, waited) = await bridge(run)()
    relock = loop.first_change("lock", 1, since)
    record(dut, "lock_lost_regained", first=locked.name, second=lost.name, third=regained.name,
           relock_us=None if relock is None else (relock - since) / US, band=loop.outputs["band"])
    assert opening == (Status.OK, Status.OK), f"{opening[0].name}, {opening[1].name}"
    assert locked == Status.OK, locked.name
    assert dropped, "lock held through the disturbance"
    assert lost == Status.LOCK_LOST, lost.name
    assert regained == Status.OK and relock is not None, f"{regained.name} after {waited} cycles"
    assert await loop.read(STATUS) & (LOCK | LOST) == LOCK, "lock_lost left set"


def verdict(outcome, result):
    """(lines to print, exit code) from the cold start's outcome and recorded figures."""
    if outcome is not None or result is None or result.get("lock_us") is None:
        reason = outcome or "the simulation ended without a result"
        return [f"bring-up failed: {reason}"], 1
    return [f"band = {result['band']}", f"lock_us = {result['lock_us']:.4f}"], 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ratio", type=int, required=True, choices=(6, 7, 8))
    arguments = parser.parse_args()

    try:
        tt_table()
    except (OSError, ValueError) as error:
        sys.exit(f"model table: {error}")
    folder = simulate.ROOT / "build" / "bringup" / f"n{arguments.ratio}"
    folder.mkdir(parents=True, exist_ok=True)
    result_file = folder / "result.jsonl"
    result_file.unlink(missing_ok=True)
    results = simulate.run("bringup", folder, {"BRINGUP_RATIO": str(arguments.ratio),
                                               "BRINGUP_RESULT": str(result_file),
                                               "COCOTB_TEST_FILTER": r"\.cold_start$"})
    outcome = simulate.outcomes(results).get("cold_start", "did not run")
    result = None
    if result_file.is_file():
        entries = [json.loads(line) for line in result_file.read_text().splitlines()]
        result = next((entry for entry in entries if entry["case"] == "cold_start"), None)
    lines, code = verdict(outcome, result)
    for line in lines:
        print(line)
    if code:
        print(f"log: {folder / 'sim.log'}")
    sys.exit(code)


if __name__ == "__main__":
    main()
