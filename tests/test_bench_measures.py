"""Known-answer tests for the buffer and divider bench measurements."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import buffer
import spicekit

DIVIDER_DECK = Path(__file__).resolve().parent.parent / "bench" / "divider.sp"


def square(duty, period=250e-12, cycles=20, delay=0.0, step=0.5e-12, vdd=0.7):
    t = np.arange(0, cycles * period, step)
    phase = ((t - delay) % period) / period
    return t, np.where(phase < duty, vdd, 0.0)


def test_duty_known_answer():
    t, v = square(0.40)
    assert buffer.duty(t, v, 0.35, 0.0) == pytest.approx(0.40, abs=0.005)
    t, v = square(0.60)
    assert buffer.duty(t, v, 0.35, 0.0) == pytest.approx(0.60, abs=0.005)


def test_duty_too_few_cycles_fails():
    t, v = square(0.5, cycles=5)
    with pytest.raises(ValueError):
        buffer.duty(t, v, 0.35, 0.0)


def test_delays_known_answer_and_order():
    period = 250e-12
    t, vin = square(0.5)
    # output rises 30 ps and falls 20 ps after the input
    vout = np.where(((t - 30e-12) % period) < period / 2 - 10e-12, 0.7, 0.0)
    vout[t < 30e-12] = 0.0
    rise, fall = buffer.delays(t, vin, vout, 0.35, 0.0)
    assert rise == pytest.approx(30e-12, abs=1e-12)
    assert fall == pytest.approx(20e-12, abs=1e-12)


def test_delays_missing_output_fails():
    t, vin = square(0.5)
    with pytest.raises(ValueError):
        buffer.delays(t, vin, np.zeros_like(t), 0.35, 0.0)


NETLIST = """* cells
.subckt other a b vdd vss
Nx b a vss vss nmos_lvt l=20n nfin=1
.ends other
.subckt sia_buf in out vdd vss
Nn1 a in vss vss nmos_lvt l=20n nfin=4 $ four fins
Np1 a in vdd vdd pmos_lvt l=20n
+ nfin=1
Cw1 a 0 {cwire}
.ends sia_buf
"""


def test_mismatch_only_inside_cell_and_scaled():
    shifts = {"n": [], "p": []}
    for seed in range(1, 401):
        text = buffer.mismatch_netlist(NETLIST, seed, 0.015)
        assert "Nx b a vss vss nmos_lvt l=20n nfin=1\n" in text
        for line in text.splitlines():
            if line.startswith("Nn1"):
                shifts["n"].append(float(line.split("delvtrand=")[1].split()[0]))
                assert line.endswith("$ four fins")
            if line.startswith("Np1"):
                shifts["p"].append(float(line.split("delvtrand=")[1].split()[0]))
    assert np.std(shifts["n"]) == pytest.approx(0.0075, rel=0.15)
    assert np.std(shifts["p"]) == pytest.approx(0.015, rel=0.15)
    assert buffer.mismatch_netlist(NETLIST, 3, 0.015) == buffer.mismatch_netlist(NETLIST, 3, 0.015)
    assert "delvtrand=0.000000e+00" in buffer.mismatch_netlist(NETLIST, None, 0.015)


def test_mismatch_missing_cell_fails():
    with pytest.raises(spicekit.BenchError):
        buffer.mismatch_netlist(NETLIST.replace("sia_buf", "sia_other"), 1, 0.015)


def toggles(edges, top=0.7, ramp=5e-12):
    """PWL text of a wave that toggles at the given times, starting low."""
    points, level = ["0 0"], 0.0
    for time in edges:
        points += [f"{time - ramp / 2:.6g} {level}", f"{time + ramp / 2:.6g} {top - level}"]
        level = top - level
    return "pwl(" + " ".join(points) + ")"


def divider_measures(tmp_path, fast_ratio=16, slow_ratio=16, clock_ratio=2, counter_runs=True):
    """Run the divider deck's own measurements on made-up waveforms of known ratio."""
    deck = DIVIDER_DECK.read_text()
    params = re.search(r"^\.param switch=.*$", deck, re.M).group(0)
    csparams = "\n".join(re.findall(r"^\.csparam .*$", deck, re.M))
    tran = re.search(r"^\.tran .*$", deck, re.M).group(0)
    control = re.search(r"^\.control$.*?^\.endc$", deck, re.M | re.S).group(0)
    switch = float(re.search(r"switch=(\S+)n", params).group(1)) * 1e-9
    stop = float(re.search(r"^\.tran \S+ (\S+)n", tran, re.M).group(1)) * 1e-9

    # ring edges: 200 ps before the band change, 700 ps after; the counter toggles every ratio/2 rises
    ring, time, period = [], 0.05e-9, 200e-12
    while time < stop:
        ring += [time, time + period / 2]
        time += period
        if time > switch:
            period = 700e-12
    rises = ring[::2]
    counter, count = [], 0
    for rise in rises:
        half = (fast_ratio if rise < switch else slow_ratio) / 2
        count += 1
        if count >= half:
            counter.append(rise + 20e-12)
            count = 0
    reference = [1e-9 + 2e-9 * k + d for k in range(int(stop / 2e-9)) for d in (0, 1e-9)]
    clock = [edge + 30e-12 for edge in reference[::clock_ratio]]
    text = "\n".join([
        "* divider deck measurements on made-up waveforms",
        ".param vdd=0.7", params, csparams,
        f"Vs2 s2 0 {toggles(ring)}",
        f"Vcnt cnt 0 {toggles(counter) if counter_runs else '0'}",
        f"Vref ref 0 {toggles(reference)}",
        f"Vclk clk 0 {toggles(clock)}",
        tran.replace("uic", ""), control, ".end", ""])
    (tmp_path / "divider.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return spicekit.measures(done.stdout)


def test_divider_deck_known_answer(tmp_path):
    values = divider_measures(tmp_path)
    assert values["presc_fast_ratio"] == pytest.approx(16, abs=0.01)
    assert values["presc_slow_ratio"] == pytest.approx(16, abs=0.01)
    assert values["presc_error"] < 0.01
    assert values["presc_fast_ghz"] == pytest.approx(5.0, rel=0.01)
    assert values["presc_slow_ghz"] == pytest.approx(1 / 0.7, rel=0.01)
    assert values["div2_fmin_ghz"] == pytest.approx(0.5, rel=0.001)


def test_divider_deck_wrong_ratio_in_either_band(tmp_path):
    assert divider_measures(tmp_path, slow_ratio=8)["presc_error"] == pytest.approx(8, abs=0.05)
    assert divider_measures(tmp_path, fast_ratio=18)["presc_error"] == pytest.approx(2, abs=0.05)


def test_divider_deck_lone_divider_that_does_not_divide(tmp_path):
    values = divider_measures(tmp_path, clock_ratio=1)
    assert values["div2_ratio"] == pytest.approx(1, abs=0.01)
    assert "div2_fmin_ghz" not in values


def test_divider_deck_dead_prescaler_gives_no_figure(tmp_path):
    assert "presc_error" not in divider_measures(tmp_path, counter_runs=False)
