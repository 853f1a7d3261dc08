"""Kit sigma bench tests"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "kit_sigma_cells.spice")
sys.path.insert(0, os.path.join(ROOT, "model"))
import kit_sigma  # noqa: E402
import tonlatch_model as model  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
HVT = "sky130_fd_pr__pfet_01v8_hvt"
HEADER = """* tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include models_fet.spice
.option seed=1
.param vdd=1.8
"""


def mangled(tmp_path, old, new):
    text = open(CASE).read()
    assert text.count(old) == 1
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    return str(path)


# Sigma of each kind
def test_standard_nfet_takes_the_kit_factors():
    sigma = model.sigma_vt(NFET, 0.42, 0.15)
    assert sigma == pytest.approx(55.4e-3, rel=0.005)
    assert sigma != pytest.approx(13.4e-3, rel=0.1)
    assert sigma == pytest.approx(3.356e-3 / math.sqrt(0.063) * (0.064 / 0.15 + 0.992)
                                  * (0.245 / 0.42 + 0.965) * (0.056 / 0.063 + 0.999))


@pytest.mark.parametrize("kind, a", [(LVT, 5.456e-3), (PFET, 5.856e-3), (HVT, 5.500e-3)])
def test_other_kinds_are_pelgrom(kind, a):
    for w, l in ((0.42, 0.15), (2.52, 0.15), (0.84, 0.3)):
        assert model.sigma_vt(kind, w, l) == pytest.approx(a / math.sqrt(w * l))


def test_unknown_kind_fails():
    with pytest.raises(model.ModelError):
        model.sigma_vt("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.35)


def test_zero_width_fails():
    with pytest.raises(model.ModelError):
        model.sigma_vt(NFET, 0.0, 0.15)


# Spread and verdict
def test_spread_of_known_values():
    assert kit_sigma.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(model.ModelError):
        kit_sigma.spread([1.0])


def test_standard_error_of_a_spread():
    assert kit_sigma.standard_error(2.0, 200) == pytest.approx(2.0 / math.sqrt(398))


def test_verdict_on_known_values():
    # sample spread sqrt(200/199) = 1.0025; 3 standard errors of sigma 1.2 are 0.180
    values = [-1.0, 1.0] * 100
    kit = kit_sigma.spread(values)
    assert kit == pytest.approx(math.sqrt(200 / 199))
    assert kit_sigma.judge([(kit, 1.0, 200)]) == (0, pytest.approx(kit))
    assert kit_sigma.judge([(kit, 1.2, 200)]) == (1, pytest.approx(kit / 1.2))
    assert kit_sigma.judge([(kit, 1.0, 200), (kit, 1.2, 200)])[0] == 1


@pytest.mark.parametrize("rows", [[(1.2, 1.0, 200), (0.7, 1.0, 200)],
                                  [(0.7, 1.0, 200), (1.2, 1.0, 200)]])
def test_worst_ratio_is_farthest_from_one_in_either_order(rows):
    assert kit_sigma.judge(rows) == (2, pytest.approx(0.7))


@pytest.mark.parametrize("rows", [[(1.1, 1.0, 200), (0.95, 1.0, 200)],
                                  [(0.95, 1.0, 200), (1.1, 1.0, 200)]])
def test_worst_ratio_above_one_in_either_order(rows):
    assert kit_sigma.judge(rows) == (0, pytest.approx(1.1))


def test_no_rows_fail():
    with pytest.raises(model.ModelError):
        kit_sigma.judge([])


# Netlist
def test_reads_both_forms_and_only_the_model_cells():
    assert kit_sigma.sizes(CASE) == [
        (NFET, 0.42, 0.15), (NFET, 0.75, 0.15), (NFET, 0.84, 0.15), (NFET, 1.0, 0.15),
        (LVT, 1.26, 0.15), (LVT, 2.52, 0.15), (PFET, 1.0, 0.15),
        (HVT, 0.42, 0.15), (HVT, 0.84, 0.15), (HVT, 0.84, 0.3)]


def test_counts_device_lines():
    counts, faults = kit_sigma.device_lines(CASE)
    assert counts == {"tl_row": 5, "tl_bit": 3, "tl_dec": 2, "tl_wwlb": 1, "tl_wdrv": 1,
                      "tl_rx": 1, "tl_adrv": 1}
    assert faults == {}


@pytest.mark.parametrize("old, new", [
    ("w=0.75 l=0.15", "w=0.75q l=0.15"),                         # bad number
    ("w=0.75 l=0.15", "l=0.15"),                                 # no width
    ("X3 wwl n VSS VSS", "X3 wwl n VSS"),                        # a terminal lost
    ("X4 sb s", "X2 sb s"),                                      # a name twice
    ("pfet_01v8 W=1 L", "pfet_01v8_lvt W=1 L"),                  # an unknown kind
    ("W=1.0 L=0.15 AD=0.29", "W=1.0\n+ L=0.15 AD=0.29"),         # continued
    ("W=0.84 L=0.3", "W=0.84 L=0.3 m=2"),                        # multiplied
    (".subckt tl_rx RBL", ".subckt tl_rx_old RBL"),              # a cell missing
])
def test_garbled_netlist_fails(tmp_path, old, new):
    with pytest.raises(model.ModelError):
        kit_sigma.sizes(mangled(tmp_path, old, new))


def test_no_devices_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* empty\n" + "".join(".subckt %s A\n.ends\n" % c for c in kit_sigma.CELLS))
    with pytest.raises(model.ModelError):
        kit_sigma.sizes(str(path))


# Deck
def test_deck_switches_mismatch_on_and_draws_each_size():
    found = [(NFET, 0.42, 0.15), (HVT, 0.84, 0.3)]
    text = kit_sigma.deck(HEADER, found, count=3)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    devices = [l for l in text.splitlines() if l.startswith("xsize")]
    assert len(devices) == 6 and len(set(l.split()[0] for l in devices)) == 6
    assert all(all(" %s=" % p in l for p in ("ad", "as", "pd", "ps")) for l in devices)
    assert "xsize1_2 0 supply supply supply %s w=0.84 l=0.3" % HVT in text
    assert "print @m.xsize1_2.m%s[delvto]" % HVT in text


@pytest.mark.parametrize("header", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER + ".param MC_MM_SWITCH=0\n",
                                    HEADER.replace(".option seed=1\n", "")])
def test_header_without_one_switch_or_seed_fails(header):
    with pytest.raises(model.ModelError):
        kit_sigma.deck(header, [(NFET, 0.42, 0.15)], count=2)


def log(found, count, skip=None, extra=""):
    lines = ["Circuit: * kit threshold spread", "No. of Data Rows : 1"]
    for size, (kind, _w, _l) in enumerate(found):
        for sample in range(count):
            if (size, sample) != skip:
                lines.append("%s = %.10e" % (kit_sigma.vector(size, sample, kind),
                                             1e-3 * (size + 1) * (sample - 1)))
    return "\n".join(lines) + "\n" + extra


def test_reads_every_instance():
    found = [(NFET, 0.42, 0.15), (LVT, 0.84, 0.15)]
    values = kit_sigma.read_values(log(found, 3), found, count=3)
    assert values == [pytest.approx([-1e-3, 0.0, 1e-3]), pytest.approx([-2e-3, 0.0, 2e-3])]


def test_a_missing_instance_fails():
    found = [(NFET, 0.42, 0.15), (LVT, 0.84, 0.15)]
    with pytest.raises(model.ModelError):
        kit_sigma.read_values(log(found, 3, skip=(1, 2)), found, count=3)


def test_an_ngspice_error_fails():
    found = [(NFET, 0.42, 0.15)]
    with pytest.raises(model.ModelError):
        kit_sigma.read_values(log(found, 2, extra="Error: no such vector\n"), found, count=2)
