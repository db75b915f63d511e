"""Known-answer tests for the buffer and divider bench measurements."""

import numpy as np
import pytest

import buffer
import divider
import spicekit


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


def divided(ratio, cycles=64, skip=()):
    period = 250e-12
    t = np.arange(0, cycles * period, 0.5e-12)
    clock = np.where((t % period) < period / 2, 0.7, 0.0)
    count = np.floor((t - 30e-12) / period).astype(int)
    out = np.where((count // (ratio // 2)) % 2 == 1, 0.7, 0.0)
    for index in skip:
        out[(count >= index * ratio) & (count < (index + 1) * ratio)] = 0.7
    return t, clock, out


def test_divides_known_answer():
    t, clock, out = divided(16)
    assert divider.divides(t, clock, out, 0.35, 0.0, 8, 40)
    assert not divider.divides(t, clock, out, 0.35, 0.0, 7, 40)
    t, clock, out = divided(14)
    assert not divider.divides(t, clock, out, 0.35, 0.0, 8, 40)
    t, clock, out = divided(16, skip=[2])
    assert not divider.divides(t, clock, out, 0.35, 0.0, 8, 40)


def test_working_range_both_orders():
    freqs = [1, 2, 3, 4]
    assert divider.working_range(freqs, [False, True, True, False]) == (2, 3)
    assert divider.working_range(freqs, [True, False, True, True]) == (1, 1)
    assert divider.working_range(freqs, [False] * 4) is None
