"""tl_addr layout"""
# Four periphery rows under the decoders, in macro coordinates. The top three hold one
# port each (W, A, B): its three bit drivers and its bit-0 NOR, the lines driven by
# metal 1 along the row to their vias. The bottom row holds the three bit-0 inverters,
# the clock and write-enable gates and the three enable inverters. Gate contacts sit on
# one line between n and p diffusion; drains cross that line in li. Metal 1 runs along
# the rows, metal 2 up and down, metal 3 only for the bus and two long enables.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import floorplan as fp  # noqa: E402
from tl_row import Drawing, FIRST_BIT, GATE, LINE_WIDTH, address_lines, line_x, write  # noqa: E402

LEFT = 0.0
RIGHT = FIRST_BIT
TOP = 0.0
BOTTOM = fp.BOTTOM
H = fp.PERIPHERY_ROW

# Row section, in the distance from the row's VSS rail
PITCH = 0.43          # contacted gate pitch
WIDE = 0.635          # gate to gate across a contact of another net
END = 0.145           # diffusion past its last contact
G = 1.715             # gate contacts: 0.19 over n, 0.235 under p diffusion
BAR = (1.55, 1.88)    # poly bars along the gate-contact line
N_FULL = (0.44, 1.44)
N_MID = (0.60, 1.44)
N_SHORT = (0.69, 1.44)
P_FULL = (2.04, 4.04)
P_MID = (2.36, 4.04)
P_SHORT = (2.435, 3.935)  # fits the edge profile too, so it may end a row
P_NAND = (3.20, 4.04)
assert max(P_FULL[1], P_MID[1], P_SHORT[1], P_NAND[1]) + 0.18 <= fp.PERIPHERY_ROW - fp.HVTP_RAIL
LI_LOW, LI_HIGH = 0.40, 4.10  # drain straps reach every metal-1 track
TRACK = {0: 0.515, 1: 0.915, 2: 1.315, "G": G, 4: 2.115, 5: 2.515, 6: 2.915, 7: 3.315, 8: 3.715}

# Implant and well split inside the block; the edge profile holds at both ends
INNER = {"psdm_rail": 0.29, "sdm_mid": 1.91, "nsdm_rail": 4.19, "well": 1.80}
EDGE = {"psdm_rail": fp.SDM_RAIL, "sdm_mid": fp.SDM_MID,
        "nsdm_rail": fp.PERIPHERY_ROW - fp.SDM_RAIL, "well": fp.WELL_EDGE}
SDM_KEEP = 0.40       # implant steps this far in: a step nearer the edge leaves a sliver under 0.38
LINE_EDGE = 0.17      # edge of the first address line; its via's metal 1 stops there too
ROW_SPECS = [(0.0, -1), (-9.0, 1), (-9.0, -1), (-18.0, 1)]  # VSS rail, towards VDD

# Bottom pins, each under its own column
PIN_X = {"RAB0": 0.70, "WA1": 1.50, "REB": 2.30, "RAA0": 3.10, "WA2": 3.90, "WA3": 4.70,
         "WE": 5.50, "REA": 6.30, "RAA3": 7.13, "RAA1": 7.93, "RAB1": 8.73, "RAA2": 9.53,
         "RAB2": 10.36, "CLK": 11.16, "RAB3": 12.76, "WA0": 13.56}
PIN_WIDTH = 0.30
PIN_HEIGHT = 0.64
PINS = {name: ("m2", x, BOTTOM + 0.15) for name, x in PIN_X.items()}

# Bus columns 0.44 apart: a via2 needs 0.28 of metal 2
BUS_X = {"CKLB": 13.98, "CKL": 14.42, "ENBA": 14.86, "ENBB": 15.30}
HOP_Y = {"REB": -17.95, "REA": -17.30}  # metal 3 under the bottom row


class Row:
    """A periphery row: its VSS rail at vss, VDD at vss + sign * H."""

    def __init__(self, d, vss, sign):
        self.d, self.vss, self.sign = d, vss, sign

    def y(self, v):
        return self.vss + self.sign * v

    def at(self, track):
        return self.y(TRACK[track])

    def box(self, layer, x0, v0, x1, v1):
        self.d.box(layer, x0, self.y(v0), x1, self.y(v1))

    def square(self, layer, x, v, size):
        self.d.square(layer, x, self.y(v), size)

    def contacts(self, x, band):
        """A column of diffusion contacts; returns their distances from the rail."""
        ys = self.d.diff_contact(x, tuple(sorted((self.y(band[0]), self.y(band[1])))))
        return sorted(abs(y - self.vss) for y in ys)

    def li(self, x, v0, v1):
        self.box("li", x - 0.085, v0, x + 0.085, v1)

    def gate(self, x, v0, v1):
        self.box("poly", x - GATE / 2, v0, x + GATE / 2, v1)

    def bar(self, x0, x1):
        self.box("poly", x0, BAR[0], x1, BAR[1])

    def pad(self, x):
        """Gate contact on the line, li long in x."""
        self.square("licon", x, G, 0.17)
        self.box("poly", x - 0.135, BAR[0], x + 0.135, BAR[1])
        self.box("li", x - 0.165, G - 0.085, x + 0.165, G + 0.085)

    def mcon(self, x, v):
        self.square("mcon", x, v, 0.17)
        self.box("m1", x - 0.16, v - 0.13, x + 0.16, v + 0.13)

    def via(self, x, v):
        self.square("via", x, v, 0.15)
        if x - 0.16 < LINE_EDGE:
            # Cut at the line's edge, so 0.085 over the via in y
            self.box("m1", LINE_EDGE, v - 0.16, x + 0.14, v + 0.16)
        self.box("m1", max(x - 0.16, LINE_EDGE), v - 0.13, x + 0.16, v + 0.13)
        self.box("m2", x - 0.13, v - 0.16, x + 0.13, v + 0.16)

    def run(self, x0, x1, track):
        v = TRACK[track]
        self.box("m1", max(min(x0, x1) - 0.16, LINE_EDGE), v - 0.13, max(x0, x1) + 0.16, v + 0.13)

    def drop(self, x, track0, track1):
        """Metal 1 across tracks."""
        v0, v1 = sorted((TRACK[track0], TRACK[track1]))
        self.box("m1", x - 0.16, v0 - 0.13, x + 0.16, v1 + 0.13)


def island(r, cols, gates, n_band, p_band):
    """Diffusion, contacts and gates of one island.

    cols: (x, n net, p net) for each contact column, "" for bare diffusion, None for
    none; gates: (x, over n, over p). Returns each column's contacts (n, p).
    """
    for (xa, _, _), (xb, _, _), (_, over_n, over_p) in zip(cols, cols[1:], gates):
        if over_n:
            r.box("diff", xa - END, n_band[0], xb + END, n_band[1])
        if over_p:
            r.box("diff", xa - END, p_band[0], xb + END, p_band[1])
    for x, over_n, over_p in gates:
        r.gate(x, n_band[0] - 0.13 if over_n else BAR[0], p_band[1] + 0.13 if over_p else BAR[1])
    found = []
    for x, n, p in cols:
        ns = r.contacts(x, n_band) if n else []
        ps = r.contacts(x, p_band) if p else []
        found.append((ns, ps))
        if n == "VSS":
            r.li(x, 0, ns[-1] + 0.165)
        if p == "VDD":
            r.li(x, ps[0] - 0.165, H)
    return found


def strap(r, x, contacts, side):
    """li on a drain column: 'both' crosses the gate line, 'n' and 'p' stay on their side."""
    ns, ps = contacts
    if side == "both":
        r.li(x, LI_LOW, LI_HIGH)
    elif side == "n":
        r.li(x, LI_LOW, ns[-1] + 0.165)
    else:
        r.li(x, ps[0] - 0.165, LI_HIGH)


def bit_driver(r, u):
    """NA = !A, AT = !NA, AC = !A, each 1.5/3 um as two fingers; u is its first column."""
    xs = [u, u + 0.43, u + 0.86, u + 1.29, u + 1.29 + WIDE, u + 1.72 + WIDE, u + 2.15 + WIDE]
    nets = ["VSS", "AC", "VSS", "NA", "VSS", "AT", "VSS"]
    cols = [(x, n, "VDD" if n == "VSS" else n) for x, n in zip(xs, nets)]
    gates = [(x + 0.215, True, True) for x in xs[:6]]
    found = island(r, cols, gates, N_SHORT, P_SHORT)
    for k in (1, 3, 5):
        strap(r, xs[k], found[k], "both")
    # A: one bar, contact between AC and NA
    r.bar(gates[0][0] - 0.075, gates[3][0] + 0.075)
    r.pad(xs[2])
    # NA: li along the line to its own contact
    r.bar(xs[4] - 0.135, gates[5][0] + 0.075)
    r.pad(xs[4])
    r.box("li", xs[3] - 0.085, G - 0.085, xs[4], G + 0.085)
    return {"AC": xs[1], "AT": xs[5], "A": xs[2], "end": xs[6]}


def nor_stage(r, c0):
    """AT0 = NOR(NA0, ENB), AC0 = NOR(A0, ENB) under one 8 um header."""
    xs = [c0 + PITCH * k for k in range(13)]
    p = ["VP0", "AT0", "VP0", "AT0", "VP0", "VDD", "VP0", "VDD", "VP0", "AC0", "VP0", "AC0", "VP0"]
    n = ["VSS", "AT0", "VSS", None, "VSS", "AT0", "VSS", "AC0", "VSS", None, "VSS", "AC0", "VSS"]
    over_n = [True, True, False, False, True, True, True, True, False, False, True, True]
    gates = [(x + PITCH / 2, on, True) for x, on in zip(xs, over_n)]
    found = island(r, list(zip(xs, n, p)), gates, N_SHORT, P_FULL)
    strap(r, xs[1], found[1], "both")
    strap(r, xs[11], found[11], "both")
    for k in (0, 2, 3, 4, 6, 8, 9, 10, 12):
        strap(r, xs[k], found[k], "p")
    for k in (5, 7):
        strap(r, xs[k], found[k], "n")
    # NA0, ENB and A0 bars, contacts over VP0
    for first, pad in ((0, 2), (4, 6), (8, 10)):
        r.bar(gates[first][0] - 0.075, gates[first + 3][0] + 0.075)
        r.pad(xs[pad])
    # VP0 on the top track
    r.run(xs[0], xs[12], 8)
    for k in range(0, 13, 2):
        r.mcon(xs[k], TRACK[8])
    # AT0 and AC0 drains joined
    for a, b, track in ((1, 3, 7), (9, 11, 7), (1, 5, 0), (7, 11, 0)):
        r.run(xs[a], xs[b], track)
        r.mcon(xs[a], TRACK[track])
        r.mcon(xs[b], TRACK[track])
    return {"AT0": xs[1], "AC0": xs[11], "NA0": xs[2], "ENB": xs[6], "A0": xs[10]}


def bit0_inverters(r, c0):
    """NA0 = !A0 (2/4 um) and ENB = !EN (1/2 um)."""
    xs = [c0, c0 + 0.43, c0 + 0.43 + WIDE, c0 + 0.86 + WIDE]
    cols = [(xs[0], "VSS", "VDD"), (xs[1], "NA0", "NA0"), (xs[2], "VSS", "VDD"), (xs[3], "ENB", "ENB")]
    gates = [(c0 + 0.215, True, True), (c0 + 0.645, True, True), (xs[2] + 0.215, True, True)]
    found = island(r, cols, gates, N_FULL, P_FULL)
    strap(r, xs[1], found[1], "both")
    strap(r, xs[3], found[3], "both")
    r.bar(xs[0] - 0.135, gates[1][0] + 0.075)
    r.pad(xs[0])
    r.bar(xs[2] - 0.135, gates[2][0] + 0.075)
    r.pad(xs[2])
    return {"A0": xs[0], "NA0": xs[1], "EN": xs[2], "ENB": xs[3]}


def nand_stage(r, c0):
    """WN = NAND(WE, C1), WE next to WN; its WE contact left of the island."""
    xs = [c0, c0 + 0.43, c0 + 0.86]
    cols = [(xs[0], "WN", "VDD"), (xs[1], "", "WN"), (xs[2], "VSS", "VDD")]
    gates = [(c0 + 0.215, True, True), (c0 + 0.645, True, True)]
    island(r, cols, gates, N_FULL, P_NAND)
    we = c0 - 0.42
    r.bar(we - 0.135, gates[0][0] + 0.075)
    r.pad(we)
    # WN: n drain up to the line, across it, up to the p drain
    r.li(xs[0], LI_LOW, G + 0.085)
    r.box("li", xs[0] - 0.085, G - 0.085, xs[1] + 0.085, G + 0.085)
    r.li(xs[1], G - 0.085, LI_HIGH)
    r.pad(xs[2])
    return {"WE": we, "WN": xs[1], "C1": xs[2], "bar": gates[1][0] - 0.075}


def clock_stage(r, c0, bar_from):
    """C2 = !C1 (1/2 um), CKLB = !C1 (2/4), CKL = !C2 (2/4), C1 = !CLK (1/2); C1 arrives
    on the NAND's bar."""
    xs = [c0, c0 + 0.43, c0 + 0.86, c0 + 0.86 + WIDE, c0 + 1.29 + WIDE, c0 + 1.29 + 2 * WIDE,
          c0 + 1.72 + 2 * WIDE]
    nets = ["C2", "VSS", "CKLB", "VSS", "CKL", "VSS", "C1"]
    cols = [(x, n, "VDD" if n == "VSS" else n) for x, n in zip(xs, nets)]
    gates = [(x + 0.215, True, True) for x in xs[:6]]
    found = island(r, cols, gates, N_FULL, P_FULL)
    for k in (0, 2, 4, 6):
        strap(r, xs[k], found[k], "both")
    r.bar(bar_from, gates[2][0] + 0.075)
    r.bar(xs[3] - 0.135, gates[4][0] + 0.075)
    r.pad(xs[3])
    r.bar(xs[5] - 0.135, gates[5][0] + 0.075)
    r.pad(xs[5])
    return {"C2": xs[0], "CKLB": xs[2], "C2_IN": xs[3], "CKL": xs[4], "CLK": xs[5], "C1": xs[6]}


def single_inverter(r, c0):
    """0.84/1.68 um inverter, its input contact over the source."""
    xs = [c0, c0 + 0.43]
    cols = [(xs[0], "VSS", "VDD"), (xs[1], "OUT", "OUT")]
    found = island(r, cols, [(c0 + 0.215, True, True)], N_MID, P_MID)
    strap(r, xs[1], found[1], "both")
    r.bar(xs[0] - 0.135, c0 + 0.29)
    r.pad(xs[0])
    return {"IN": xs[0], "OUT": xs[1]}


def profile(d):
    """Rails over the whole width; implants and well as the edge profile near both ends
    and as the inner split between."""
    for layer, y0, y1 in fp.bands():
        if layer in ("tap", "li", "m1"):
            d.box(layer, LEFT, y0, RIGHT, y1)
    for y, _ in fp.RAILS:
        x = LEFT + 0.25
        while x < RIGHT - 0.2:
            d.square("licon", x, y, 0.17)
            d.square("mcon", x, y, 0.17)
            x += 0.5
    sdm_zones = [(LEFT, LEFT + SDM_KEEP, EDGE), (LEFT + SDM_KEEP, RIGHT - SDM_KEEP, INNER),
                 (RIGHT - SDM_KEEP, RIGHT, EDGE)]
    well_zones = [(LEFT, LEFT + fp.WELL_KEEP, EDGE), (LEFT + fp.WELL_KEEP, RIGHT - fp.WELL_KEEP, INNER),
                  (RIGHT - fp.WELL_KEEP, RIGHT, EDGE)]
    for x0, x1, split in sdm_zones:
        # Rail implants; above the top rail the array's band, below the bottom the edge
        for y, net in fp.RAILS:
            if net == "VSS":
                high = fp.SDM_RAIL if y == TOP else split["psdm_rail"]
                low = y - (fp.SDM_RAIL if y == fp.RAILS[-1][0] else split["psdm_rail"])
                d.box("psdm", x0, low, x1, y + high)
            else:
                half = H - split["nsdm_rail"]
                d.box("nsdm", x0, y - half, x1, y + half)
        for vss, sign in ROW_SPECS:
            r = Row(d, vss, sign)
            r.box("nsdm", x0, split["psdm_rail"], x1, split["sdm_mid"])
            r.box("psdm", x0, split["sdm_mid"], x1, split["nsdm_rail"])
    for vss, sign in ROW_SPECS:
        r = Row(d, vss, sign)
        for x0, x1, split in well_zones:
            r.box("nwell", x0, split["well"], x1, 2 * H - split["well"])
            r.box("hvtp", x0, split["well"], x1, fp.PERIPHERY_ROW - fp.HVTP_RAIL)
        r.box("npc", LEFT + fp.EDGE_KEEP, G - 0.185, RIGHT - fp.EDGE_KEEP, G + 0.185)


class Columns:
    """Metal-2 columns, one a net, from its lowest point to its highest."""

    def __init__(self, d):
        self.d = d
        self.points = {}

    def point(self, net, x, y):
        self.points.setdefault(net, (x, []))[1].append(y)

    def draw(self):
        for net, (x, ys) in self.points.items():
            low = BOTTOM if net in PIN_X else min(ys) - 0.16
            self.d.box("m2", x - 0.13, low, x + 0.13, max(ys) + 0.16)
            if net in PIN_X:
                self.d.box("m2", x - PIN_WIDTH / 2, BOTTOM, x + PIN_WIDTH / 2, BOTTOM + PIN_HEIGHT)


def via2(d, x, y):
    d.square("via2", x, y, 0.2)
    d.box("m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    d.box("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def m3_run(d, x0, x1, y):
    d.box("m3", min(x0, x1) - 0.165, y - 0.165, max(x0, x1) + 0.165, y + 0.165)


def draw_addr(layout):
    """The unlabelled tl_addr cell, in macro coordinates."""
    d = Drawing(layout, "tl_addr")
    profile(d)
    route(d, [Row(d, vss, sign) for vss, sign in ROW_SPECS])
    return d.top


def route(d, rows):
    port_w, port_a, port_b, bottom = rows
    columns = Columns(d)

    def address_line(r, port, name, strap_x, track):
        x = line_x(port, name)
        r.mcon(strap_x, TRACK[track])
        r.run(strap_x, x, track)
        r.via(x, TRACK[track])
        d.box("m2", x - LINE_WIDTH / 2, r.at(track) - 0.16, x + LINE_WIDTH / 2, TOP)

    def gate_input(r, net, pad, x, track):
        r.mcon(pad, G)
        if track != "G":
            r.drop(pad, "G", track)
        r.run(pad, x, track)
        r.via(x, TRACK[track])
        columns.point(net, x, r.at(track))

    def output(r, net, strap_x, x, track):
        r.mcon(strap_x, TRACK[track])
        r.run(strap_x, x, track)
        r.via(x, TRACK[track])
        columns.point(net, x, r.at(track))

    # W: bit drivers from the left edge, the NOR towards the right
    bits = [bit_driver(port_w, LEFT + 0.2 + END + 2.785 * k) for k in range(3)]
    nor = nor_stage(port_w, 9.40)
    for name, strap_x, track in (("WT0", nor["AT0"], 2), ("WC0", nor["AC0"], 1),
                                 ("WT1", bits[0]["AT"], 4), ("WC1", bits[0]["AC"], 0),
                                 ("WT2", bits[1]["AT"], 5), ("WC2", bits[1]["AC"], 0),
                                 ("WT3", bits[2]["AT"], 7), ("WC3", bits[2]["AC"], 6)):
        address_line(port_w, "W", name, strap_x, track)
    for net, pad, x, track in (("WA1", bits[0]["A"], 1.50, "G"), ("WA2", bits[1]["A"], 3.90, "G"),
                               ("WA3", bits[2]["A"], 4.70, "G"), ("W_NA0", nor["NA0"], 9.13, "G"),
                               ("W_ENB", nor["ENB"], 13.16, 4), ("WA0", nor["A0"], 13.56, "G")):
        gate_input(port_w, net, pad, x, track)

    # A and B: the NOR from the left edge, then the bit drivers
    plans = (
        (port_a, "A", (("T0", 1), ("C0", 5), ("T1", 4), ("C1", 6), ("T2", 7), ("C2", 5), ("T3", 0), ("C3", 8)),
         (("A_NA0", 1.90, "G"), ("A_ENB", 3.50, "G"), ("RAA0", 3.10, 4),
          ("RAA1", 7.93, "G"), ("RAA2", 9.53, "G"), ("RAA3", 7.13, 2))),
        (port_b, "B", (("T0", 2), ("C0", 1), ("T1", 4), ("C1", 5), ("T2", 0), ("C2", 6), ("T3", 1), ("C3", 0)),
         (("B_NA0", 1.10, "G"), ("B_ENB", 2.30, "G"), ("RAB0", 0.70, 4),
          ("RAB1", 8.73, "G"), ("RAB2", 10.36, "G"), ("RAB3", 12.76, "G"))))
    for r, port, lines, inputs in plans:
        nor = nor_stage(r, 0.975)
        bits = [bit_driver(r, 6.85 + 2.785 * k) for k in range(3)]
        straps = [nor["AT0"], nor["AC0"]] + [b[side] for b in bits for side in ("AT", "AC")]
        for (suffix, track), strap_x in zip(lines, straps):
            address_line(r, port, port + suffix, strap_x, track)
        pads = [nor["NA0"], nor["ENB"], nor["A0"]] + [b["A"] for b in bits]
        for (net, x, track), pad in zip(inputs, pads):
            gate_input(r, net, pad, x, track)

    # Bottom row: bit-0 inverters of B and A, the clock, W's inverters, the enables
    bit0_b = bit0_inverters(bottom, 0.975)
    bit0_a = bit0_inverters(bottom, 3.03)
    nand = nand_stage(bottom, 5.365)
    clock = clock_stage(bottom, 6.785, nand["bar"])
    bit0_w = bit0_inverters(bottom, 10.335)
    wen = single_inverter(bottom, 12.39)
    enba = single_inverter(bottom, 13.38)
    enbb = single_inverter(bottom, 14.57)
    for net, pad, x, track in (("RAB0", bit0_b["A0"], 0.70, "G"), ("REB", bit0_b["EN"], 2.30, "G"),
                               ("RAA0", bit0_a["A0"], 3.10, "G"), ("REA", bit0_a["EN"], 6.30, 1),
                               ("WE", nand["WE"], 5.50, "G"), ("CLK", clock["CLK"], 11.16, 0),
                               ("WA0", bit0_w["A0"], 13.56, 1), ("REA_FAR", enba["IN"], 14.00, "G"),
                               ("REB_FAR", enbb["IN"], enbb["IN"], "G")):
        gate_input(bottom, net, pad, x, track)
    for net, strap_x, x, track in (("B_NA0", bit0_b["NA0"], 1.10, 5), ("B_ENB", bit0_b["ENB"], 2.30, 6),
                                   ("A_NA0", bit0_a["NA0"], 1.90, 4), ("A_ENB", bit0_a["ENB"], 3.50, 5),
                                   ("W_NA0", bit0_w["NA0"], 9.13, 8), ("W_ENB", bit0_w["ENB"], 13.16, 8),
                                   ("CKLB", clock["CKLB"], BUS_X["CKLB"], 6),
                                   ("CKL", clock["CKL"], BUS_X["CKL"], 7),
                                   ("ENBA", enba["OUT"], BUS_X["ENBA"], 8),
                                   ("ENBB", enbb["OUT"], BUS_X["ENBB"], 7)):
        output(bottom, net, strap_x, x, track)
    # C1 back to the NAND's bar, WN and WEN to their inverters
    for strap_x, pad, track in ((clock["C1"], nand["C1"], 4), (nand["WN"], wen["IN"], 5),
                                (wen["OUT"], bit0_w["EN"], 2)):
        bottom.mcon(strap_x, TRACK[track])
        bottom.run(strap_x, pad, track)
        bottom.drop(pad, track, "G")
        bottom.mcon(pad, G)
    # C2 along the line
    bottom.mcon(clock["C2"], G)
    bottom.run(clock["C2"], clock["C2_IN"], "G")
    bottom.mcon(clock["C2_IN"], G)

    # REA and REB to the far enable inverters
    for net, x0, x1 in (("REB", PIN_X["REB"], enbb["IN"]), ("REA", PIN_X["REA"], 14.00)):
        y = HOP_Y[net]
        via2(d, x0, y)
        via2(d, x1, y)
        m3_run(d, x0, x1, y)
        columns.point(net, x0, y)
        columns.point(net + "_FAR", x1, y)
    # Latch clocks and clamp enables onto the bus
    for net, x in BUS_X.items():
        y = fp.BUS[net]
        via2(d, x, y)
        d.box("m3", x - 0.2, y - fp.BUS_WIDTH / 2, RIGHT, y + fp.BUS_WIDTH / 2)
        columns.point(net, x, y)
    columns.draw()


def label_ports(d):
    """Every port of the block alone: pins, lines, bus and each rail."""
    for name, (layer, x, y) in PINS.items():
        d.label(layer, x, y, name)
    for port in "WAB":
        for name in address_lines(port):
            d.label("m2", line_x(port, name), TOP - 0.15, name)
    for net, y in fp.BUS.items():
        d.label("m3", RIGHT - 0.1, y, net)
    for y, net in fp.RAILS:
        d.label("m1", LEFT + 1.0, y, net)


def close_ends(d):
    """Well and implants past both ends, as the macro draws them past its own."""
    for layer, y0, y1 in fp.bands():
        past = {"nwell": 0.18, "nsdm": 0.125, "psdm": 0.125}.get(layer)
        if past:
            d.box(layer, LEFT - past, y0, LEFT, y1)
            d.box(layer, RIGHT, y0, RIGHT + past, y1)


def main(argv):
    if len(argv) > 1:
        raise SystemExit("usage: tl_addr.py [TL_ADDR.gds]")
    out = argv[0] if argv else "build/layout/tl_addr.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    body = draw_addr(layout)
    # The check reads the cell named as the block, so the labelled top takes the name
    body.name = "tl_addr_body"
    top = Drawing(layout, "tl_addr")
    top.place(body, 0, 0)
    close_ends(top)
    label_ports(top)
    write(layout, top.top, out)
    print("tl_addr.py: wrote %s (%.2f x %.2f um)" % (out, RIGHT - LEFT, TOP - BOTTOM))


if __name__ == "__main__":
    main(sys.argv[1:])
