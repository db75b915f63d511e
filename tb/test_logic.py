"""Cases of the logic bench: sia_ctrl around the loop model fitted at tt, ss and ff.

Cases that need a ring other than the fitted one retune it (logic_checks.retuned), which moves
the fitted ring periods of every band by one factor and stretches their control-voltage
dependence about the preset voltage, and log the factors.
"""
import dataclasses
import json
import math
import os
import random

import cocotb
from cocotb.simtime import get_sim_time

import model
from closed_loop import SLOT_PS, ClosedLoop
from logic_checks import (controls_off_edge, counts, declaring_blocks, four_of_sixteen, lock_too_soon,
                          lock_with_pump_off, loss_rule_mean_cycles, retuned, search_bands, search_starts)
from model.params import load_current

TABLES = os.environ.get("LOGIC_MODEL", "model")
FIGURES = os.environ.get("LOGIC_FIGURES")

CTRL, STATUS, BAND, COUNT = 0, 1, 2, 3
START, MANUAL, RELOCK, KEEP = 0x01, 0x02, 0x04, 0x20
LOCK, LOST, CAL_FAIL, SEARCHING, BAD_RATIO = 0x01, 0x02, 0x04, 0x08, 0x10

US = 1_000_000  # ps
LOCK_LIMIT_US = 5.0
COLD_SLOTS = 3000   # 6 us


def ctrl(ratio, *flags):
    return (ratio - 6) << 3 | RELOCK | sum(flags)


def note(dut, case, **figures):
    """Log a case's figures and keep them for the bench's summary."""
    figures = {name: float(f"{value:.4g}") if isinstance(value, float) else value for name, value in figures.items()}
    dut._log.info("%s: %s", case, ", ".join(f"{name} {value}" for name, value in figures.items()))
    if FIGURES:
        with open(FIGURES, "a") as out:
            out.write(json.dumps({"case": case, **figures}) + "\n")


def fitted(corner="tt"):
    """The corner's committed table, refused if it no longer matches the netlists."""
    return load_current(os.path.join(TABLES, f"params_{corner}.toml"))


def search_vctrl(loop, after_ps=0):
    """vctrl while the search counted: the last slot before the park."""
    parked = loop.first_change("park", 1, after_ps)
    slots = [entry for entry in loop.trace if entry[0] < (parked or math.inf)]
    return slots[-1][2] if slots else loop.loop.vctrl


async def status(loop):
    return await loop.read(STATUS)


async def cold_start(dut, params, ratio, case, limit_slots=COLD_SLOTS):
    """Reset, set the ratio, and wait for lock. Returns the loop once locked."""
    loop = ClosedLoop(dut, params, 8)
    await loop.start()
    await loop.clk_cycles(2)
    await loop.write(CTRL, ctrl(ratio, START))
    locked = await loop.wait_for("lock", 1, limit_slots)
    lock_us = (loop.first_change("lock", 1) - loop.released_ps) / US if locked else None
    band = loop.outputs["band"]
    note(dut, case, ratio=ratio, band=band, lock_us=lock_us, vctrl=round(loop.loop.vctrl, 4))
    assert locked, f"no lock within {limit_slots * SLOT_PS / US:.1f} us; status {await status(loop):#04x}"
    check_lock_rules(loop)
    return loop, lock_us, band


def check_lock_rules(loop):
    """Lock never high with the pump off, never declared before 64 cycles of pumping, and every
    control to the core changed on a clk rising edge."""
    wrong = lock_with_pump_off(loop.changes)
    assert not wrong, f"lock high with the pump off, {(wrong[0] - loop.released_ps) / US:.3f} us after reset"
    early = lock_too_soon(loop.changes)
    assert not early, f"lock declared within 64 clk cycles of the pump enable, {(early[0] - loop.released_ps) / US:.3f} us after reset"
    check_control_edges(loop)


def reference_on(loop, time):
    """Whether the reference ran at a time, from the slots where it stopped or came back."""
    on = True
    for change, running in loop.reference_changes:
        if change > time:
            break
        on = running
    return on


def check_control_edges(loop):
    """The core's controls change only on clk rising edges. The watchdog's clear of cp_en, with
    clk stopped, is the one exception."""
    edges = [time for time, _ in loop.far_samples]
    stray = [(time, name) for time, name in controls_off_edge(loop.changes, edges)
             if not (name == "cp_en" and not reference_on(loop, time))]
    assert not stray, f"{stray[0][1]} changed {(stray[0][0] - loop.released_ps) / 1000:.3f} ns after reset, off a clk edge"


async def check_cold_start(dut, ratio, case, corner="tt"):
    params = fitted(corner)
    loop, lock_us, band = await cold_start(dut, params, ratio, case)
    vctrl = search_vctrl(loop)
    expected = search_bands(params, ratio, vctrl)
    assert lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.3f} us"
    assert band in expected, f"band {band}, expected {sorted(expected)} (count {counts(params, vctrl)[band]:.1f})"
    await loop.slots(500)
    assert loop.outputs["lock"] == 1, "lock dropped within 1 us"
    assert await status(loop) & (LOST | CAL_FAIL) == 0


# cold start at each ratio

@cocotb.test()
async def cold_start_n6(dut):
    await check_cold_start(dut, 6, "cold_start_n6")


@cocotb.test()
async def cold_start_n7(dut):
    await check_cold_start(dut, 7, "cold_start_n7")


@cocotb.test()
async def cold_start_n8(dut):
    await check_cold_start(dut, 8, "cold_start_n8")


@cocotb.test()
async def cold_start_n6_ss(dut):
    await check_cold_start(dut, 6, "cold_start_n6_ss", "ss")


@cocotb.test()
async def cold_start_n7_ss(dut):
    await check_cold_start(dut, 7, "cold_start_n7_ss", "ss")


@cocotb.test()
async def cold_start_n8_ss(dut):
    """At ss the fitted code 0 counts about 131 at mid-rail, so the search ends on the end band."""
    await check_cold_start(dut, 8, "cold_start_n8_ss", "ss")


@cocotb.test()
async def cold_start_n6_ff(dut):
    await check_cold_start(dut, 6, "cold_start_n6_ff", "ff")


@cocotb.test()
async def cold_start_n7_ff(dut):
    await check_cold_start(dut, 7, "cold_start_n7_ff", "ff")


@cocotb.test()
async def cold_start_n8_ff(dut):
    await check_cold_start(dut, 8, "cold_start_n8_ff", "ff")


# end bands

@cocotb.test()
async def end_band_code0(dut):
    """Code 0 at 3.95 GHz with vctrl at mid-rail (126.4 counts, 40 ps late) and 4.04 GHz at the
    compliance top, N = 8."""
    base = fitted()
    params, k, s = retuned(base, 0, base.v_preset, 3.95e9, base.compliance[1], 4.04e9)
    note(dut, "end_band_code0", retune_k=round(k, 4), retune_s=round(s, 4))
    loop, lock_us, band = await cold_start(dut, params, 8, "end_band_code0")
    assert band == 0, f"band {band}"
    assert lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.3f} us"


def code0_counting(base, count):
    """Params whose code 0 counts `count` cnt_clk cycles in 256 reference cycles at mid-rail."""
    return retuned(base, 0, base.v_preset, count * 16 / (256 * base.t_ref))


async def check_code0_beyond(dut, case, ratio, count):
    """ss: code 0 counts `count` at mid-rail, so the ring would start beyond the capture limit.
    The search ends in cal_fail and irq with no injection, and because the search is
    deterministic it is not retried more than once."""
    base = fitted("ss")
    params, k, _ = code0_counting(base, count)
    late_ps = (ratio * model.ring_period(params, 0, base.v_preset) - base.t_ref) * 1e12
    loop = ClosedLoop(dut, params, 8)
    await loop.start(hold_write=(CTRL, ctrl(ratio)))
    failed = await loop.wait_for("irq", 1, COLD_SLOTS)
    await loop.slots(1000)
    read = await status(loop)
    verified = await loop.read(COUNT)
    starts = search_starts(loop.changes)
    note(dut, case, retune_k=round(k, 4), late_start_ps=round(late_ps, 1), count=verified,
         band=loop.outputs["band"], searches=len(starts), status=read)
    assert failed, "no irq"
    assert read & (CAL_FAIL | SEARCHING | LOCK) == CAL_FAIL, f"status {read:#04x}"
    assert loop.outputs["band"] == 0 and verified < 16 * ratio, f"band {loop.outputs['band']}, COUNT {verified}"
    assert loop.first_change("cp_en", 1) is None, "injected into a band beyond the capture limit"
    assert 1 <= len(starts) <= 2, f"{len(starts)} searches"


async def check_code0_inside(dut, case, ratio, count):
    """ss: code 0 counts `count` at mid-rail, inside the capture limit. The search ends on code 0
    and the loop locks."""
    base = fitted("ss")
    params, k, _ = code0_counting(base, count)
    late_ps = (ratio * model.ring_period(params, 0, base.v_preset) - base.t_ref) * 1e12
    loop = ClosedLoop(dut, params, 8)
    await loop.start(hold_write=(CTRL, ctrl(ratio)))
    locked = await loop.wait_for("lock", 1, COLD_SLOTS)
    lock_us = (loop.first_change("lock", 1) - loop.released_ps) / US if locked else None
    verified = await loop.read(COUNT)
    note(dut, case, retune_k=round(k, 4), late_start_ps=round(late_ps, 1), count=verified,
         band=loop.outputs["band"], lock_us=lock_us)
    assert loop.outputs["band"] == 0, f"band {loop.outputs['band']}, COUNT {verified}"
    assert locked, f"no lock; status {await status(loop):#04x}"
    check_lock_rules(loop)
    assert lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.3f} us"


@cocotb.test()
async def code0_beyond_capture(dut):
    """N = 8, 122.5 counts: about 90 ps late."""
    await check_code0_beyond(dut, "code0_beyond_capture", 8, 122.5)


@cocotb.test()
async def code0_inside_capture(dut):
    """N = 8, 126.5 counts: about 24 ps late."""
    await check_code0_inside(dut, "code0_inside_capture", 8, 126.5)


@cocotb.test()
async def code0_beyond_capture_n6(dut):
    """N = 6, 93.5 counts: about 53 ps late, just past the limit, and read as 2 or 3 counts short."""
    await check_code0_beyond(dut, "code0_beyond_capture_n6", 6, 93.5)


@cocotb.test()
async def code0_inside_capture_n7(dut):
    """N = 7, 111.2 counts: about 14 ps late, read as 0 or 1 count short."""
    await check_code0_inside(dut, "code0_inside_capture_n7", 7, 111.2)


@cocotb.test()
async def end_band_code63(dut):
    """Code 63 at 3.06 GHz with vctrl at mid-rail and 2.97 GHz at the compliance bottom, N = 6."""
    base = fitted()
    params, k, s = retuned(base, 63, base.v_preset, 3.06e9, base.compliance[0], 2.97e9)
    note(dut, "end_band_code63", retune_k=round(k, 4), retune_s=round(s, 4))
    loop, lock_us, band = await cold_start(dut, params, 6, "end_band_code63")
    assert band == 63, f"band {band}"
    assert lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.3f} us"


@cocotb.test()
async def search_one_band_one_count_off(dut):
    """Band c + 1 runs a fraction of a count above 16 N at mid-rail and counts 16 N, so the search
    keeps band c, one band and most of a count faster than needed. The loop must still lock.

    Whether a ring a fraction f of a count above 16 N counts 16 N or 16 N + 1 depends on where the
    window falls on its phase, so we try fractions from 0.95 down and keep the first start that
    the search reads low. Lock is judged on that start alone.
    """
    base = fitted()
    ratio = 8
    faster = 20
    for fraction in (0.95, 0.85, 0.75, 0.65, 0.55, 0.45, 0.35, 0.25):
        target_hz = ratio / base.t_ref * (1 + fraction / (16 * ratio))
        params, k, _ = retuned(base, faster + 1, base.v_preset, target_hz)
        loop = ClosedLoop(dut, params, ratio)
        await loop.start()
        await loop.clk_cycles(2)
        await loop.write(CTRL, ctrl(ratio, START))
        await loop.wait_for("park", 1, COLD_SLOTS)
        if loop.outputs["band"] == faster:
            break
        loop.stop()
    else:
        raise AssertionError("no fraction made the search end one band off")
    offset_pct = 100 * (ratio * model.ring_period(params, faster, base.v_preset) / base.t_ref - 1)
    count_pct = 100 / (16 * ratio)
    locked = await loop.wait_for("lock", 1, COLD_SLOTS)
    lock_us = (loop.first_change("lock", 1) - loop.released_ps) / US if locked else None
    note(dut, "search_one_band_one_count_off", retune_k=round(k, 4), fraction=fraction,
         start_offset_pct=round(offset_pct, 3), count_pct=round(count_pct, 3), lock_us=lock_us)
    assert locked, f"no lock from {offset_pct:.2f}% off"
    check_lock_rules(loop)
    assert lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.3f} us"


@cocotb.test()
async def count_exact(dut):
    """Band 24 runs exactly 129 cnt_clk cycles in 256 reference cycles at mid-rail, N = 8. Its
    edges then fall at the same phase at both ends of the window, so the search must end on it
    and COUNT must read exactly 129. A window a cycle short or long reads 128 or 130."""
    base = fitted()
    band = 24
    params, k, _ = retuned(base, band, base.v_preset, 129 * 16 / (256 * base.t_ref))
    loop = ClosedLoop(dut, params, 8)
    await loop.start()
    parked = await loop.wait_for("park", 1, COLD_SLOTS)
    count = await loop.read(COUNT)
    note(dut, "count_exact", retune_k=round(k, 4), band=loop.outputs["band"], count=count)
    assert parked, "the search did not end"
    assert loop.outputs["band"] == band and count == 129, f"band {loop.outputs['band']}, COUNT {count}"


# lock detection under disturbance

@cocotb.test()
async def far_one_cycle_in_five(dut):
    """far forced high one reference cycle in five for 10 us once locked."""
    loop, _, _ = await cold_start(dut, fitted(), 8, "far_one_cycle_in_five")
    start = loop.slot
    loop.far_forced = lambda slot: (slot - start) % 5 == 0
    since = get_sim_time("ps")
    await loop.slots(5000)
    loop.far_forced = lambda slot: False
    sampled = [far for time, far in loop.far_samples if time > since]
    note(dut, "far_one_cycle_in_five", far_rate=round(sum(sampled) / len(sampled), 3),
         plain_rule_drops=len(four_of_sixteen(sampled)))
    dropped = loop.first_change("lock", 0, since)
    assert dropped is None, f"lock dropped {(dropped - since) / US:.3f} us into the pattern"
    assert await status(loop) & LOST == 0


@cocotb.test()
async def ripple_offset_jitter(dut):
    """Worst corner's window (16 ps) against a 10 ps offset, 100 MHz ripple of 12.5 ps and
    random error of 1.5 ps rms (7.5 ps at 5 sigma): 30 ps together. Lock and hold for 10 us."""
    base = fitted()
    params = dataclasses.replace(base, window_late=16e-12, window_early=16e-12,
                                 e_off=[10e-12] * len(base.e_off))
    draw = random.Random(7)
    loop = ClosedLoop(dut, params, 8)
    loop.phase = lambda slot: 12.5e-12 * math.sin(2 * math.pi * slot / 5) + draw.gauss(0.0, 1.5e-12)
    await loop.start()
    locked = await loop.wait_for("lock", 1, COLD_SLOTS)
    lock_us = (loop.first_change("lock", 1) - loop.released_ps) / US if locked else None
    if not locked:
        compared = [entry for entry in loop.trace if entry[3] is not None]
        note(dut, "ripple_offset_jitter", lock_us=None,
             far_rate_unlocked=round(sum(entry[4] for entry in compared) / max(len(compared), 1), 3))
    assert locked, "no lock"
    since = get_sim_time("ps")
    await loop.slots(5000)
    held = [entry for entry in loop.trace if entry[3] is not None and entry[0] >= since]
    far_rate = sum(entry[4] for entry in held) / max(len(held), 1)
    peak_ps = max(abs(entry[3]) for entry in held) * 1e12 if held else None
    sampled = [far for time, far in loop.far_samples if time > since]
    note(dut, "ripple_offset_jitter", lock_us=lock_us, far_rate=round(far_rate, 3), peak_error_ps=peak_ps,
         plain_rule_drops=len(four_of_sixteen(sampled)))
    assert lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.3f} us"
    check_lock_rules(loop)
    assert far_rate > 0.1, f"far high in only {far_rate:.0%} of cycles, so the case does not load the rule"
    dropped = loop.first_change("lock", 0, since)
    assert dropped is None, f"lock dropped {(dropped - since) / US:.3f} us into the hold"



@cocotb.test()
async def ripple_jitter_hold_100us(dut):
    """Lock under the budgeted supply ripple and random jitter with the worst corner's window, then
    100 us with no loss. The ripple is 20 ps peak to peak at 100 MHz, the size assumed until the
    ripple bench measures it at the worst corner. The random error is 2.5 ps rms a reference cycle,
    the budget's estimate until the noise estimate exists. The window is 16 ps, the row's lower
    limit, narrower than the smallest window the detector bench measured (18.3 ps at ff)."""
    base = fitted()
    params = dataclasses.replace(base, window_late=16e-12, window_early=16e-12)
    draw = random.Random(11)

    # the detector samples the ripple five times a period, so the amplitude puts those samples 20 ps apart
    amplitude = 10e-12 / math.sin(0.4 * math.pi)
    loop = ClosedLoop(dut, params, 8)
    loop.phase = lambda slot: amplitude * math.sin(2 * math.pi * slot / 5) + draw.gauss(0.0, 2.5e-12)
    await loop.start()
    locked = await loop.wait_for("lock", 1, COLD_SLOTS)
    lock_us = (loop.first_change("lock", 1) - loop.released_ps) / US if locked else None
    assert locked, f"no lock; status {await status(loop):#04x}"

    since = get_sim_time("ps")
    await loop.slots(50_000)
    held = [entry for entry in loop.trace if entry[3] is not None and entry[0] >= since]
    errors = [entry[3] for entry in held]
    far_rate = sum(entry[4] for entry in held) / max(len(held), 1)
    sampled = [far for time, far in loop.far_samples if time > since]
    dropped = loop.first_change("lock", 0, since)
    note(dut, "ripple_jitter_hold_100us", lock_us=lock_us, far_rate=round(far_rate, 3),
         error_pp_ps=(max(errors) - min(errors)) * 1e12 if errors else None,
         peak_error_ps=max(map(abs, errors)) * 1e12 if errors else None,
         plain_rule_drops=len(four_of_sixteen(sampled)),
         dropped_us=None if dropped is None else (dropped - since) / US)
    assert lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.3f} us"
    check_lock_rules(loop)
    assert len(held) >= 49_000, f"only {len(held)} compared cycles in the hold"
    assert max(errors) - min(errors) >= 20e-12, "the disturbance did not reach the detector"
    assert dropped is None, f"lock dropped {(dropped - since) / US:.3f} us into the hold"
    assert await status(loop) & LOST == 0, "lock_lost set"

@cocotb.test()
async def far_rate_between_rules(dut):
    """far forced at random in 44% of reference cycles from reset, on top of the loop's own. The old
    rule (at most half of a block) would declare lock in most blocks, and the loss rule would drop
    such a loop within hours, so lock must not be declared: the lock timeout ends in cal_fail.

    The loss rule drops a loop within a day from a far rate of about 0.38, so the forced rate sits in
    the middle of 0.38 to 0.5. At 40 % the same draws sampled 0.36 on a later table, below the band."""
    draw = random.Random(5)
    loop = ClosedLoop(dut, fitted(), 8)
    loop.far_forced = lambda slot: draw.random() < 0.44
    await loop.start()
    failed = await loop.wait_for("irq", 1, COLD_SLOTS)
    pump_on = loop.first_change("cp_en", 1)
    pump_off = loop.first_change("cp_en", 0, pump_on or 0)
    sampled = [far for time, far in loop.far_samples if pump_on is not None and pump_on < time <= (pump_off or math.inf)]
    rate = sum(sampled) / max(len(sampled), 1)
    old_rule = declaring_blocks(sampled, 32)
    drop_s = loss_rule_mean_cycles(rate) * 4e-9 if rate > 0 else None
    note(dut, "far_rate_between_rules", far_rate=round(rate, 3), samples=len(sampled),
         old_rule_blocks=old_rule, new_rule_blocks=declaring_blocks(sampled, 16), loss_rule_mean_s=drop_s)
    assert pump_on is not None, "never injected"
    assert 0.3 < rate < 0.5, f"far rate {rate:.2f} is not between the rules"
    assert old_rule >= 1, "the old rule would not have declared lock either, so the case shows nothing"
    assert drop_s < 86400, f"the loss rule would hold this loop for {drop_s:.3g} s"
    assert loop.first_change("lock", 1) is None, "lock declared"
    assert failed and await status(loop) & (CAL_FAIL | LOCK) == CAL_FAIL, "no cal_fail at the lock timeout"


async def check_lock_loss(dut, case, offset):
    """Lock is dropped under a reference `offset` seconds a cycle off, lock_lost and irq are set,
    auto_relock restarts the sequence, and the loop locks again once the disturbance is gone."""
    loop, _, _ = await cold_start(dut, fitted(), 8, case)
    loop.phase = lambda slot: offset
    since = get_sim_time("ps")
    lost = await loop.wait_for("lock", 0, 500)
    loop.phase = lambda slot: 0.0
    assert lost, f"lock held through a {offset * 1e12:.0f} ps error"
    dropped = loop.first_change("lock", 0, since)
    irq = loop.first_change("irq", 1, since)
    note(dut, case, drop_ns=(dropped - since) / 1000, irq_ns=(irq - since) / 1000 if irq else None)
    assert irq is not None and irq - dropped <= 4000, "irq did not follow the loss"
    assert await status(loop) & (LOST | SEARCHING) == LOST | SEARCHING, "not restarted with lock_lost set"
    relocked = await loop.wait_for("lock", 1, COLD_SLOTS)
    assert relocked, "no relock"
    check_lock_rules(loop)


@cocotb.test()
async def lock_loss_detected(dut):
    """A reference 300 ps a cycle off, meant to lie beyond the ring's reach, drops lock."""
    await check_lock_loss(dut, "lock_loss_detected", 300e-12)


@cocotb.test()
async def lock_loss_out_of_reach(dut):
    """A reference 600 ps a cycle off, 30 % of the period and beyond what the pump can pull the
    ring to anywhere in its reach, drops lock."""
    await check_lock_loss(dut, "lock_loss_out_of_reach", 600e-12)


@cocotb.test()
async def reference_stopped(dut):
    """The reference stops for 1 us while locked: lock and the pump clear and irq rises within
    100 ns without clk, no lock is declared with the pump off, and the loop relocks."""
    loop, _, _ = await cold_start(dut, fitted(), 8, "reference_stopped")
    loop.reference = False
    await loop.slots(1)
    stopped = loop.reference_changes[-1][0]
    await loop.slots(500)
    loop.reference = True
    await loop.slots(1)
    back = loop.reference_changes[-1][0]
    dropped = loop.first_change("lock", 0, stopped)
    pump_off = loop.first_change("cp_en", 0, stopped)
    irq = loop.first_change("irq", 1, stopped)
    note(dut, "reference_stopped",
         lock_clear_ns=None if dropped is None else (dropped - stopped) / 1000,
         pump_off_ns=None if pump_off is None else (pump_off - stopped) / 1000,
         irq_ns=None if irq is None else (irq - stopped) / 1000)
    assert dropped is not None and dropped - stopped <= 100_000, "lock not cleared within 100 ns"
    assert pump_off is not None and pump_off - stopped <= 100_000, "pump not disabled within 100 ns"
    assert irq is not None and irq - stopped <= 100_000, "irq not raised within 100 ns"
    assert loop.first_change("lock", 1, stopped) is None or loop.first_change("lock", 1, stopped) > back
    await loop.clk_cycles(4)
    assert await status(loop) & LOST, "lock_lost not set within 4 clk cycles of the reference's return"
    relocked = await loop.wait_for("lock", 1, COLD_SLOTS)
    check_lock_rules(loop)
    assert relocked, "no relock under auto_relock"


async def reference_lost_in_search(dut, relock):
    """Stop the reference for 1 us inside the fourth count of a search, then bring it back. At tt
    that count tries band 12, whose bit a clean search clears on the way to band 11."""
    params = fitted()
    loop = ClosedLoop(dut, params, 8)
    await loop.start(hold_write=None if relock else (CTRL, ctrl(8) & ~RELOCK))
    await loop.slots(25 * 2 + 3 * 266 + 120)
    loop.reference = False
    await loop.slots(1)
    stopped = loop.reference_changes[-1][0]
    band_at_stop = loop.outputs["band"]
    await loop.slots(500)
    loop.reference = True
    await loop.slots(1)
    back = loop.reference_changes[-1][0]
    return loop, params, stopped, back, band_at_stop


@cocotb.test()
async def reference_lost_mid_search(dut):
    """The reference stops for 1 us during the search's fourth count. The ring keeps counting
    while clk is stopped, so the count is dropped and the search starts again under
    auto_relock. The loop then locks on the band a clean search finds."""
    loop, params, stopped, back, band_at_stop = await reference_lost_in_search(dut, relock=True)
    locked = await loop.wait_for("lock", 1, COLD_SLOTS)
    starts = search_starts(loop.changes)
    retried = [time for time in starts if time > back]
    lock_us = (loop.first_change("lock", 1, back) - back) / US if locked else None
    note(dut, "reference_lost_mid_search", band_at_stop=band_at_stop, searches=len(starts),
         retry_ns=(retried[0] - back) / 1000 if retried else None, band=loop.outputs["band"], lock_us=lock_us)
    assert band_at_stop not in (0, 32), f"stopped outside the search, band {band_at_stop}"
    assert retried, "the search was not started again"
    assert locked, f"no lock; status {await status(loop):#04x}"
    check_lock_rules(loop)
    expected = search_bands(params, 8, search_vctrl(loop, back))
    assert loop.outputs["band"] in expected, f"band {loop.outputs['band']}, expected {sorted(expected)}"
    assert await status(loop) & (LOST | CAL_FAIL) == 0


@cocotb.test()
async def reference_lost_mid_search_no_relock(dut):
    """As reference_lost_mid_search with auto_relock off: the search stops in cal_fail and irq
    rather than ending on a band from a count that ran too long."""
    loop, _, _, back, _ = await reference_lost_in_search(dut, relock=False)
    failed = await loop.wait_for("irq", 1, 200)
    read = await status(loop)
    note(dut, "reference_lost_mid_search_no_relock", status=read, searches=len(search_starts(loop.changes)))
    assert failed, "no irq"
    assert read & (CAL_FAIL | SEARCHING | LOCK) == CAL_FAIL, f"status {read:#04x}"
    assert loop.first_change("cp_en", 1) is None, "injected after a count that ran too long"


# calibration failures

@cocotb.test()
async def search_out_of_codes(dut):
    """Code 0 runs at 3.5 GHz at mid-rail, N = 8: the search ends in cal_fail and irq."""
    base = fitted()
    params, k, _ = retuned(base, 0, base.v_preset, 3.5e9)
    note(dut, "search_out_of_codes", retune_k=round(k, 4))
    loop = ClosedLoop(dut, params, 8)
    await loop.start()
    failed = await loop.wait_for("irq", 1, COLD_SLOTS)
    assert failed, "no irq"
    await loop.slots(4)
    read = await status(loop)
    note(dut, "search_out_of_codes", status=read, band=loop.outputs["band"], count=await loop.read(COUNT))
    assert read & (CAL_FAIL | SEARCHING | LOCK) == CAL_FAIL, f"status {read:#04x}"
    assert loop.first_change("cp_en", 1) is None, "injected into an unreachable band"
    assert loop.outputs["band"] == 0


@cocotb.test()
async def end_band_out_of_reach(dut):
    """Code 0 at 3.945 GHz at mid-rail (126.2 counts) passes the end-band check but reaches only
    3.946 GHz at the pump's ceiling, N = 8, so the ring stays 27 ps late, beyond the 25 ps window
    of the tt table: cal_fail and irq 1 us after injection."""
    base = fitted()
    params, k, s = retuned(base, 0, base.v_preset, 3.945e9, base.v_ceiling, 3.946e9)
    note(dut, "end_band_out_of_reach", retune_k=round(k, 4), retune_s=round(s, 4))
    loop = ClosedLoop(dut, params, 8)
    await loop.start()
    failed = await loop.wait_for("irq", 1, COLD_SLOTS)
    assert failed, "no irq"
    injected = loop.first_change("cp_en", 1)
    irq = loop.first_change("irq", 1)
    note(dut, "end_band_out_of_reach", timeout_us=None if injected is None else (irq - injected) / US)
    assert injected is not None, "never injected, so the case did not reach the lock timeout"
    assert 0.9 * US <= irq - injected <= 1.05 * US, f"irq {(irq - injected) / US:.3f} us after injection"
    assert await status(loop) & (CAL_FAIL | LOCK) == CAL_FAIL
    assert loop.first_change("lock", 1) is None


# ratio and registers

@cocotb.test()
async def ratio_three_refused(dut):
    loop, _, _ = await cold_start(dut, fitted(), 8, "ratio_three_refused")
    await loop.write(CTRL, 3 << 3 | RELOCK | START)
    await loop.slots(8)
    assert await status(loop) & (BAD_RATIO | LOCK | SEARCHING) == BAD_RATIO | LOCK
    assert await loop.read(CTRL) == ctrl(8), "CTRL changed by a refused write"
    assert loop.outputs["r"] == 2
    await loop.write(STATUS, BAD_RATIO)
    assert await status(loop) & BAD_RATIO == 0, "bad_ratio not cleared by writing 1"


@cocotb.test()
async def ratio_change_while_locked(dut):
    """A ratio write while locked: r, inject, cp_en and preset change on one clk edge, so the
    counter never runs the new modulus with the loop closed, and the loop relocks at N = 7."""
    loop, _, _ = await cold_start(dut, fitted(), 8, "ratio_change_while_locked")
    written = get_sim_time("ps")
    await loop.write(CTRL, ctrl(7))
    cleared = await loop.wait_for("lock", 0, 8)
    assert cleared, "lock held after the ratio changed"
    assert loop.outputs["r"] == 1
    opened = {name: loop.first_change(name, value, written)
              for name, value in (("r", 1), ("inject", 0), ("cp_en", 0), ("preset", 1))}
    assert len(set(opened.values())) == 1 and None not in opened.values(), \
        "controls apart: " + ", ".join(f"{name} {None if time is None else (time - written) / 1000} ns"
                                       for name, time in opened.items())
    relocked = await loop.wait_for("lock", 1, COLD_SLOTS)
    assert relocked, "no lock at N = 7"
    check_lock_rules(loop)
    relock_us = (loop.first_change("lock", 1, written) - written) / US
    expected = search_bands(loop.params, 7, search_vctrl(loop, written))
    note(dut, "ratio_change_while_locked", relock_us=relock_us, band=loop.outputs["band"])
    assert relock_us <= LOCK_LIMIT_US
    assert loop.outputs["band"] in expected, f"band {loop.outputs['band']}, expected {sorted(expected)}"
    assert await status(loop) & (LOST | CAL_FAIL) == 0, "a requested restart counted as a loss"


@cocotb.test()
async def registers(dut):
    loop = ClosedLoop(dut, fitted(), 8)
    await loop.start()
    await loop.clk_cycles(2)

    # reset values
    assert await loop.read(CTRL) == ctrl(8), "CTRL reset value"
    assert await loop.read(STATUS) == SEARCHING, "STATUS reset value"
    assert await loop.read(BAND) == 0
    assert await loop.read(COUNT) == 0
    for address in range(4, 16):
        assert await loop.read(address) == 0, f"address {address} reads non-zero"

    # CTRL fields read back, start reads 0, ratio reaches r
    for value in (ctrl(6, MANUAL), ctrl(7, KEEP) & ~RELOCK, ctrl(8, MANUAL, KEEP)):
        await loop.write(CTRL, value | START)
        assert await loop.read(CTRL) == value, f"CTRL {value:#04x} read back wrong"
        assert loop.outputs["r"] == value >> 3 & 3

    # BAND written in manual mode, used at the output, COUNT read only
    await loop.write(CTRL, ctrl(8, MANUAL))
    await loop.write(BAND, 0x2A)
    assert await loop.read(BAND) == 0x2A and loop.outputs["band"] == 0x2A
    await loop.write(COUNT, 0x55)
    assert await loop.read(COUNT) == 0
    await loop.write(STATUS, LOCK | SEARCHING)
    assert await loop.read(STATUS) & SEARCHING, "searching cleared by a write"

    # sticky bits clear on writing 1
    await loop.write(CTRL, 3 << 3)
    assert await loop.read(STATUS) & BAD_RATIO
    await loop.write(STATUS, LOST | CAL_FAIL)
    assert await loop.read(STATUS) & BAD_RATIO, "bad_ratio cleared by other bits"
    await loop.write(STATUS, BAD_RATIO)
    assert await loop.read(STATUS) & BAD_RATIO == 0

    # a search fills COUNT and BAND
    await loop.write(CTRL, ctrl(8, START))
    await loop.wait_for("cp_en", 1, COLD_SLOTS)
    count = await loop.read(COUNT)
    note(dut, "registers", count=count, band=await loop.read(BAND))
    assert abs(count - 128) <= 8, f"COUNT {count} after a search at N = 8"
    assert await loop.read(BAND) == loop.outputs["band"]


@cocotb.test()
async def warm_start(dut):
    """keep_vctrl and manual_band written on the first cycle: no preset, no search, and lock
    from the control voltage the loop already holds (as the transistor loop bench starts)."""
    params = fitted()
    expected = search_bands(params, 8, params.v_preset)
    band = min(expected)
    loop = ClosedLoop(dut, params, 8)
    loop.loop.vctrl = model.lock_vctrl(params, 8, band)
    await loop.start(hold_write=(CTRL, ctrl(8, KEEP)))
    await loop.write(CTRL, ctrl(8, KEEP, MANUAL))
    await loop.write(BAND, band)
    await loop.write(CTRL, ctrl(8, KEEP, MANUAL, START))
    locked = await loop.wait_for("lock", 1, 500)
    lock_us = (loop.first_change("lock", 1) - loop.released_ps) / US if locked else None
    note(dut, "warm_start", lock_us=lock_us)
    assert loop.first_change("preset", 1) is None, "preset pulsed"
    assert locked, "no lock"
    check_lock_rules(loop)
    assert loop.outputs["band"] == band
    assert await loop.read(COUNT) == 0, "a count ran"
