"""Netlist reading behind the ripple bench's starting levels."""

import pytest

import ripple
import spicekit

LIBRARY = """* two levels
.subckt sia_line ref out s1 fb b0 vss
Xmux ref fb out vss sia_mux
Xbank1 s1 b0 b0 b0 b0 b0 b0 vss sia_bank
Xbank2 fb b0 b0 b0 b0 b0 b0 vss sia_bank
.ends sia_line
.subckt sia_refline ref_in ref b0 vss
Xstage ref_in ref_n vss sia_stage
Xbank1 ref_n b0 b0 b0 b0 b0 b0 vss sia_bank
.ends sia_refline
"""

DECK = """* deck
Xline ref out a1 fb lo 0 sia_line
Xrefline ref_raw ref lo 0 sia_refline
.ic v(a1)=0.7000 v(fb)=0.0000
.ic v(xrefline.ref_n)=0.0000 v(vctrl)=0.351234
"""

VI = """* cells
.subckt sia_vi vctrl en vbp vbn vdd vss
Nn1 a1 x tn vss nmos_lvt l=40n nfin=2   $ comment a9
R1 x vss {20k*res_scale}
Cc vg vdd {50f*cap_scale}
.ends sia_vi
.subckt other a b
R1 a q 1k
.ends other
"""


def test_banks_take_the_calling_nets_and_hierarchical_names(tmp_path):
    library = tmp_path / "line.sp"
    library.write_text(LIBRARY)
    found = ripple.banks(DECK, library)
    assert found == {
        "xline.xbank1": ("a1", "ring"),
        "xline.xbank2": ("fb", "ring"),
        "xrefline.xbank1": ("xrefline.ref_n", "reference"),
    }


def test_a_deck_without_reference_banks_fails(tmp_path):
    library = tmp_path / "line.sp"
    library.write_text(LIBRARY)
    with pytest.raises(spicekit.BenchError):
        ripple.banks(DECK.replace("sia_refline\n", "sia_other\n"), library)


def test_initial_levels_read_every_ic_line():
    levels = ripple.initial_levels(DECK)
    assert levels == {"a1": 0.7, "fb": 0.0, "xrefline.ref_n": 0.0, "vctrl": 0.351234}


def test_subckt_nodes_split_ports_from_internal_nodes(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(VI)
    ports, nodes = ripple.subckt_nodes(cells, "sia_vi")
    assert ports == ["vctrl", "en", "vbp", "vbn", "vdd", "vss"]
    assert nodes == ["a1", "x", "tn", "vg"]


def test_a_missing_subckt_fails(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(VI)
    with pytest.raises(spicekit.BenchError):
        ripple.subckt_nodes(cells, "sia_bank")
