"""The ripple bench's solver options."""

from types import SimpleNamespace

import ripple


def options_line(rig, retry=""):
    return next(line for line in rig._head("title", retry) if line.startswith(".options"))


def rig():
    # no kit or corner files needed to write a deck's head
    bench = object.__new__(ripple.Rig)
    bench.corner = SimpleNamespace(header="header.sp", name="tt")
    bench.cells, bench.kit = "cells.sp", "kit.sp"
    return bench


def test_first_run_takes_the_bench_tolerances():
    line = options_line(rig())
    assert line.endswith(ripple.SOLVER)
    assert "klu" in line.split()


def test_a_retry_tolerance_comes_last_and_wins():
    # ngspice keeps the last value of an option given twice
    words = options_line(rig(), "reltol=5e-4 vntol=1e-7").split()
    assert [w for w in words if w.startswith("reltol=")] == ["reltol=5e-3", "reltol=5e-4"]
    assert [w for w in words if w.startswith("vntol=")] == ["vntol=1e-5", "vntol=1e-7"]
