"""Checks and ring retuning used by the logic bench's cases."""
import dataclasses
import math
from fractions import Fraction

import model

CLK_PS = 4000
LOCK_CYCLES = 64
CONTROLS = ("band", "r", "park", "inject", "cp_en", "preset")


def first_change(changes, name, value, after_ps=0):
    """Time in ps at which an output first took a value at or after a given time, or None."""
    for time, changed, now in changes:
        if changed == name and now == value and time >= after_ps:
            return time
    return None


def _states(changes, names):
    """(time, {name: value}) after all changes at each time, in order."""
    state = dict.fromkeys(names, 0)
    picked = [change for change in changes if change[1] in state]
    for index, (time, name, value) in enumerate(picked):
        state[name] = value
        if index + 1 == len(picked) or picked[index + 1][0] != time:
            yield time, dict(state)


def lock_with_pump_off(changes):
    """Times at which lock was high while the pump enable was low."""
    return [time for time, state in _states(changes, ("lock", "cp_en")) if state["lock"] == 1 and state["cp_en"] != 1]


def lock_too_soon(changes, least_ps=LOCK_CYCLES * CLK_PS):
    """Times at which lock rose less than least_ps after the pump enable last rose."""
    early, pump_on, lock = [], None, 0
    for time, state in _states(changes, ("lock", "cp_en")):
        if state["cp_en"] == 1 and pump_on is None:
            pump_on = time
        if state["cp_en"] != 1:
            pump_on = None
        if state["lock"] == 1 and lock == 0 and (pump_on is None or time - pump_on < least_ps):
            early.append(time)
        lock = state["lock"]
    return early


def four_of_sixteen(samples):
    """Clk cycles at which the plain rule (lost after 4 of 16 cycles with far high) would drop lock.

    samples are far as the logic sampled it, one a clk cycle, from a held lock on.
    """
    drops, window = [], []
    for index, high in enumerate(samples):
        window = (window + [bool(high)])[-16:]
        if sum(window) >= 4:
            drops.append(index)
            window = []
    return drops


def controls_off_edge(changes, edges, names=CONTROLS):
    """Changes of the core's controls at a time that is no clk rising edge, as (time, name)."""
    edges = set(edges)
    return [(time, name) for time, name, _ in changes if name in names and time not in edges]


def search_starts(changes):
    """Times at which a search began: the band output took the first trial code, 32."""
    return [time for time, name, value in changes if name == "band" and value == 32]


def declaring_blocks(samples, far_max, block=LOCK_CYCLES):
    """How many whole blocks of far samples, counted from the first, hold at most far_max highs."""
    whole = len(samples) // block
    return sum(sum(map(bool, samples[i * block:(i + 1) * block])) <= far_max for i in range(whole))


def loss_rule_mean_cycles(rate, up=1, down=3, limit=32):
    """Mean clk cycles until the loss count (+up for a far sample, -down floored at 0 for a clean
    one) first reaches limit from 0, with far high at random in a fraction rate of the samples.

    Solved exactly in fractions, because the floats lose every digit below a rate of about 0.3.
    """
    if not 0 < rate <= 1:
        raise ValueError(f"far rate {rate} is not in (0, 1]")
    high = Fraction(rate).limit_denominator(1_000_000)
    rows = []
    for k in range(limit):
        row = [Fraction(0)] * (limit + 1)
        row[k] += 1
        if k + up < limit:
            row[k + up] -= high
        row[max(k - down, 0)] -= 1 - high
        row[limit] = Fraction(1)
        rows.append(row)
    for col in range(limit):
        pivot = next(r for r in range(col, limit) if rows[r][col] != 0)
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(limit):
            if r != col and rows[r][col] != 0:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[col])]
    return float(rows[0][limit] / rows[0][0])


def retuned(params, band, v_mid, f_mid, v_end=None, f_end=None):
    """Params whose ring runs band at f_mid at v_mid, and at f_end at v_end if given.

    Every period becomes k (T(b, v_mid) + s (T(b, v) - T(b, v_mid))): k moves all bands together,
    s stretches the fine range. Returns (params, k, s) and checks the result on the model itself.
    """
    if (v_end is None) != (f_end is None):
        raise ValueError("give both v_end and f_end, or neither")
    if f_mid <= 0 or (f_end is not None and f_end <= 0):
        raise ValueError("frequencies must be positive")
    period = model.ring_period
    base_mid = period(params, 0, v_mid)
    scale_mid = (period(params, 63, v_mid) - base_mid) / model.band_offset(params, 63)
    k = 1.0 / (f_mid * period(params, band, v_mid))
    s = 1.0
    if v_end is not None:
        s = (1.0 / (f_end * k) - period(params, band, v_mid)) / (period(params, band, v_end) - period(params, band, v_mid))
    shifted = dataclasses.replace(
        params,
        ring_base=[k * (base_mid + s * (b - base_mid)) for b in params.ring_base],
        ring_scale=[scale_mid + s * (c - scale_mid) for c in params.ring_scale],
        band_weight=[k * w for w in params.band_weight])
    if not math.isclose(1 / period(shifted, band, v_mid), f_mid, rel_tol=1e-4):
        raise ValueError(f"retuned ring misses {f_mid:.4g} Hz at {v_mid:.3f} V")
    if v_end is not None and not math.isclose(1 / period(shifted, band, v_end), f_end, rel_tol=1e-4):
        raise ValueError(f"retuned ring misses {f_end:.4g} Hz at {v_end:.3f} V")
    return shifted, k, s


def counts(params, vctrl):
    """The count of every band over 256 reference cycles at one control voltage, unquantised."""
    return [256 * params.t_ref / model.ring_period(params, band, vctrl) / 16 for band in range(64)]


def search_bands(params, ratio, vctrl):
    """Bands the search may end in: the last band counting above 16 N, give or take one count."""
    target = 16 * ratio
    every = counts(params, vctrl)
    above = [band for band in range(64) if every[band] > target + 1]
    near = [band for band in range(64) if every[band] > target - 1]
    low = max(above) if above else 0
    high = max(near) if near else 0
    return set(range(low, high + 1))
