"""Read-to-write coupling tests"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import couplings  # noqa: E402

NETLIST = """* a piece of an extraction
.subckt tonlatch RBLA0 WBL0 RBLB0 WBL1 VDD VSS
C1 RBLA0 WBL0 4e-16
C2 wbl0 rbla0 2.5e-16
C3 RBLB0 WBL1 1e-17
C4 RBLA0 RBLB0 2e-15
C5 WBL0 VSS 3e-15
.ends
"""


def test_pairs_add_up_whatever_their_order_and_case(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(NETLIST)
    found = couplings.couplings(str(path))
    assert set(found) == {("rbla0", "wbl0"), ("rblb0", "wbl1")}
    assert abs(found[("rbla0", "wbl0")] - 6.5e-16) < 1e-22


def test_script_prints_the_worst_and_fails_on_none(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(NETLIST)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "couplings.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0 and "worst_read_to_write_ff = 0.650" in run.stdout
    path.write_text(".subckt tonlatch A B\nC1 A B 1e-15\n.ends\n")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "couplings.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "no read-to-write coupling" in run.stderr
