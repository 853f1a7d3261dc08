"""Netlist generator tests"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CELLS = os.path.join(ROOT, "cells")
sys.path.insert(0, CELLS)
import netlists  # noqa: E402

DEVICE = "sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42"


def cell():
    return netlists.read_subcircuit(os.path.join(CASES, "netlist_cell.spice"), "cell")


def write_case(tmp_path, text):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return str(path)


# Read a cell
def test_reads_the_named_subcircuit_only():
    subcircuit = cell()
    assert subcircuit.ports == ["IN", "OUT", "VDD", "VSS"]
    assert [d.name for d in subcircuit.devices] == ["XMN1", "XMP1", "XMNP"]


def test_joins_a_continued_line():
    pull_up = cell().devices[1]
    assert pull_up.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert pull_up.parameters["W"] == "0.84"
    assert pull_up.parameters["PS"] == "2.26"


def test_accepts_lower_case_parameters():
    assert cell().devices[2].parameters["AD"] == "0.2436"


# Flatten an instance
def test_flatten_names_inner_nets_and_devices_after_the_instance():
    lines = netlists.flatten("xb3", cell(), ["a", "b", "VDD", "VSS"])
    assert lines[0] == "Xxb3_mn1 xb3_mid a VSS VSS " + DEVICE
    assert lines[2].startswith("Xxb3_mnp b VDD xb3_mid VSS sky130_fd_pr__nfet_01v8_lvt W=0.84")


def test_flatten_keeps_the_parameter_order():
    line = netlists.flatten("x", cell(), ["a", "b", "p", "g"])[1]
    assert line.endswith("W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26")


def test_flatten_refuses_a_wrong_connection_count():
    with pytest.raises(netlists.NetlistError):
        netlists.flatten("x", cell(), ["a", "b", "VDD"])


def test_wrap_continues_long_statements():
    lines = netlists.wrap(["N%d" % i for i in range(40)], ".subckt wide", width=30)
    assert all(len(line) <= 30 for line in lines)
    assert all(line.startswith("+ ") for line in lines[1:])
    assert " ".join(lines).replace(" + ", " ").split()[2:] == ["N%d" % i for i in range(40)]


# Refuse garbled input
def test_garbled_case_fails():
    with pytest.raises(netlists.NetlistError, match="AD="):
        netlists.read_subcircuit(os.path.join(CASES, "netlist_garbled.spice"), "cell")


@pytest.mark.parametrize("line", [
    "R1 a b 1k",
    "C1 a VSS 2f",
    "XMN1 d g s " + DEVICE,
    "XMN1 d g s b my_nfet W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42",
    "XMN1 d g s b sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42",
    "XMN1 d g s b " + DEVICE + " m=2",
    "XMN1 d g s b " + DEVICE + " W=0.84",
    "XMN1 d g s b " + DEVICE.replace("W=0.42", "W=0.4.2"),
    "XMN1 d g s b " + DEVICE.replace("L=0.15", "L={len}"),
    "XMN1 d g x.s b " + DEVICE,
    ".param w=1",
])
def test_unreadable_device_fails(line):
    with pytest.raises(netlists.NetlistError):
        netlists.parse_device("case:1", line)


@pytest.mark.parametrize("text", [
    ".subckt cell A VSS\nXMN1 A A VSS VSS " + DEVICE + "\n",
    ".subckt cell A VSS\n.ends cell\n",
    ".subckt cell A A\nXMN1 A A A A " + DEVICE + "\n.ends cell\n",
    ".subckt cell A VSS\n.subckt inner B\nXMN1 A A VSS VSS " + DEVICE + "\n.ends\n.ends\n",
    ".subckt cell A VSS\nXMN1 A A VSS VSS " + DEVICE + "\nXMN1 A A VSS VSS " + DEVICE
    + "\n.ends cell\n",
    ".subckt cell A VSS\nXMN1 A A VSS VSS " + DEVICE + "\n.ends cell\n"
    ".subckt cell A VSS\nXMN1 A A VSS VSS " + DEVICE + "\n.ends cell\n",
    "+ W=1\n.subckt cell A VSS\nXMN1 A A VSS VSS " + DEVICE + "\n.ends cell\n",
    ".subckt other A VSS\nXMN1 A A VSS VSS " + DEVICE + "\n.ends other\n",
])
def test_malformed_subcircuit_fails(tmp_path, text):
    with pytest.raises(netlists.NetlistError):
        netlists.read_subcircuit(write_case(tmp_path, text), "cell")


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlists.NetlistError, match="cannot read"):
        netlists.read_subcircuit(str(tmp_path / "absent.spice"), "cell")


# Check the project's netlists
def test_row_is_flat_with_128_devices_and_no_capacitor():
    text, devices = netlists.row_netlist(CELLS)
    lines = text.splitlines()
    assert devices == 128
    assert lines[0].startswith("* tl_row") and lines[1] == netlists.GENERATED
    body = [line for line in lines if line and not line.startswith(("*", "+", "."))]
    assert len(body) == 128 and all(line.startswith("X") for line in body)
    assert " xb0_s " in text and " xdw_x3 " in text and " wwlb " in text
    assert "tl_bit" not in text.split(".subckt", 1)[1]


def test_row_ports_are_inputs_address_lines_then_columns():
    ports = netlists.ROW_PORTS
    assert ports[:12] == ["W0", "W1", "W2", "W3", "A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3"]
    assert ports[12:36] == netlists.address_lines() and ports[12] == "WT0" and ports[35] == "BC3"
    assert ports[36:] == netlists.COLUMNS and len(ports) == 62
    text, _ = netlists.row_netlist(CELLS)
    header = text.split("\nX", 1)[0].replace("\n+", "")
    subckt = [line for line in header.splitlines() if line.startswith(".subckt")][0]
    assert subckt.split()[2:] == ports


def test_taps_pick_true_lines_for_ones():
    assert netlists.taps(5) == ["WT0", "WC1", "WT2", "WC3", "AT0", "AC1", "AT2", "AC3",
                                "BT0", "BC1", "BT2", "BC3"]
    assert netlists.taps(10) == ["WC0", "WT1", "WC2", "WT3", "AC0", "AT1", "AC2", "AT3",
                                 "BC0", "BT1", "BC2", "BT3"]
    assert netlists.taps(15) == [p + "T%d" % i for p in "WAB" for i in range(4)]
    assert netlists.taps(0) == [p + "C%d" % i for p in "WAB" for i in range(4)]


def test_array_taps_each_row_by_its_address():
    text = netlists.array_netlist()
    statements = text.replace("\n+", "").splitlines()
    row5 = [line for line in statements if line.startswith("XR5 ")][0].split()
    assert row5[1:13] == netlists.taps(5)
    assert row5[13:37] == netlists.address_lines()
    assert row5[-1] == "tl_row" and len(row5) == 1 + len(netlists.ROW_PORTS) + 1
    rows = [line for line in statements if line.startswith("XR")]
    assert len(rows) == 16 and len(set(tuple(r.split()[1:13]) for r in rows)) == 16


def test_drawn_levels_estimate_no_wire():
    for text in (netlists.array_netlist(), netlists.macro_netlist(),
                 netlists.column_netlist(), netlists.address_netlist()):
        assert not [line for line in text.splitlines() if line[:1] and line[0] in "CcRr"]


def test_macro_places_the_address_block_array_and_eight_slices():
    statements = netlists.macro_netlist().replace("\n+", "").splitlines()
    instances = [line.split() for line in statements if line.startswith("X")]
    assert [i[0] for i in instances] == ["XADDR", "XARR"] + ["XC%d" % b for b in range(8)]
    assert instances[0][1:-1] == netlists.ADDRESS_PORTS and instances[0][-1] == "tl_addr"
    assert instances[4][1:] == ["D2", "CKL", "CKLB", "ENBA", "ENBB", "WBL2", "RBLA2", "RBLB2",
                                "QA2", "QB2", "VDD", "VSS", "tl_col"]


def test_column_slice_ports_and_blocks():
    statements = netlists.column_netlist().replace("\n+", "").splitlines()
    subckt = [line for line in statements if line.startswith(".subckt")][0].split()
    assert subckt[2:] == netlists.COLUMN_PORTS
    cells = [line.split()[-1] for line in statements if line.startswith("X")]
    assert cells == ["tl_wdrv", "tl_rx", "tl_rx", "tl_olat", "tl_olat"]


def test_stack_is_four_rows_on_their_address_lines():
    text, devices = netlists.stack_netlist(CELLS)
    assert devices == 512
    statements = text.replace("\n+", "").splitlines()
    assert statements[0].startswith("* tl_row_stack") and statements[1] == netlists.GENERATED
    subckt = [line for line in statements if line.startswith(".subckt")][0].split()
    assert subckt[1] == "tl_row_stack"
    assert subckt[2:] == netlists.address_lines() + netlists.COLUMNS
    body = [line.split() for line in statements if line.startswith("X")]
    assert len(body) == 512
    gates = {d[0]: d[2] for d in body}
    assert gates["Xxr0_xdw_mn1"] == "WT0" and gates["Xxr1_xdw_mn1"] == "WC0"
    assert gates["Xxr2_xdb_mn4"] == "BT3" and gates["Xxr3_xda_mn3"] == "AC2"
    assert " xr3_xb7_s " in text and " xr0_wwlb " in text and " xb0_s " not in text


def test_stack_follows_its_addresses():
    text, devices = netlists.stack_netlist(CELLS, addresses=(10, 5))
    assert devices == 256
    gates = {d.split()[0]: d.split()[2] for d in text.replace("\n+", "").splitlines()
             if d.startswith("X")}
    assert [gates["Xxr0_xdw_mn%d" % i] for i in range(1, 5)] == ["WC0", "WT1", "WC2", "WT3"]
    assert [gates["Xxr1_xdw_mn%d" % i] for i in range(1, 5)] == ["WT0", "WC1", "WT2", "WC3"]


def test_a_changed_leaf_port_order_fails(tmp_path):
    for name in os.listdir(CELLS):
        if name.endswith(".spice"):
            text = open(os.path.join(CELLS, name)).read()
            if name == "tl_rx.spice":
                text = text.replace("tl_rx RBL KEEPB ENB OUT", "tl_rx RBL ENB KEEPB OUT")
            (tmp_path / name).write_text(text)
    with pytest.raises(netlists.NetlistError, match="tl_rx"):
        netlists.main(str(tmp_path))


def test_generated_netlists_equal_the_committed_ones(tmp_path):
    assert netlists.main(CELLS, str(tmp_path)) == 128
    for name in ("tl_row.spice", "tl_row_stack.spice", "tl_array.spice", "tl_col.spice",
                 "tl_addr.spice", "tonlatch.spice"):
        with open(os.path.join(CELLS, name)) as committed:
            assert (tmp_path / name).read_text() == committed.read()
