"""Wiring-corner bench tests"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import wire_corner  # noqa: E402
import tonlatch_model as model  # noqa: E402

NETLIST = """* cells
.subckt tonlatch A B VDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A VSS 2e-15
C1 A B 5.5f
.ends
.subckt tl_rx RBL OUT VDD VSS
C9 RBL VSS 1e-15
.ends
"""


def test_only_the_macro_is_scaled():
    text, count = wire_corner.scaled(NETLIST, "tonlatch", 1.19)
    assert count == 2
    assert "C0 A VSS 2.38e-15" in text and "C1 A B 6.545e-15" in text
    assert "C9 RBL VSS 1e-15" in text


def test_an_unextracted_macro_fails():
    with pytest.raises(model.ModelError, match="no capacitor"):
        wire_corner.scaled(NETLIST.replace("C0 A VSS 2e-15\nC1 A B 5.5f\n", ""), "tonlatch", 1.19)


def test_cap_section_from_the_header():
    header = ".include /kit/continuous/parameters_cap_high.spice\n.include x.spice\n"
    assert wire_corner.cap_section(header) == "high"
    with pytest.raises(model.ModelError):
        wire_corner.cap_section(".include /kit/continuous/parameters_fet_ss.spice\n")
