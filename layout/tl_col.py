"""tl_col layout"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import floorplan as fp  # noqa: E402
from tl_row import BIT_PITCH, COLUMN_X, Drawing, bit_x, licon_column, write  # noqa: E402

GATE = 0.15
OVERHANG = 0.25       # diffusion past a wider gate before it steps down
WIDTH = BIT_PITCH
RIGHT = BIT_PITCH - fp.EDGE_KEEP

# Depths from a row's VSS rail: n diffusion from N_BASE up, p diffusion down from P_TOP
N_BASE = 0.74
P_TOP = 3.76
LOW = 0.465           # poly contacts over the VSS tap
ABOVE_N = 1.435       # over the n diffusion
MIDDLE = 2.02
BELOW_P = 2.60
HIGH = 4.08           # under the VDD tap
LOW_BAR = (0.40, 0.60)
HIGH_BAR = (3.90, 4.10)
Y_TRACK = 2.80        # latch Y, metal 1
WDRV_Y_DROP = 0.32    # tl_wdrv's Y contact on MN4, clear of D's via on MP1
WDRV_Y_RAISE = 0.18   # and its Y track above that via

# Receivers: 1.26 um lvt fingers from 0.565, free of poly contacts on the VSS side
FINGER = 1.26
FINGER_BASE = 0.565
FINGER_START = 1.19   # first VSS contact
FINGER_PITCH = 0.43
RECEIVER_BAR = (1.915, 2.235)
LVT_OVER = 0.18       # lvtn past the fingers (lvtn.4b)
RECEIVER_HVT = FINGER_BASE + FINGER + LVT_OVER + 0.38   # hvtp 0.38 clear of their lvtn (lvtn.9)
KEEPER_PAD = 2.61
RBLA_VIA = (0.80, 4.05)
MP1_STEP = 0.585      # keeps the keeper's gate contact off MP1's wider diffusion

# Latch gate columns, shared by the three latches so that the clocks drop straight
LATCH = [0.81, 1.29, 1.72, 2.20, 2.63]
# The wider step keeps the corner of tl_wdrv's 1.0 um MP6 off its D contact
OUTPUT_STEP = {"olat": 0.48, "wdrv": 0.64}
WIDTHS = {
    "olat": ([0.42, 0.42, 0.42, 0.42, 0.42, 0.84], [0.84, 0.42, 0.42, 0.84, 0.84, 0.84, 0.84]),
    "wdrv": ([0.42, 0.42, 0.42, 0.42, 0.42, 1.0], [0.42, 0.42, 0.42, 0.84, 0.84, 1.0, 1.0]),
}

# Clamps under the read lines
CLAMP = [4.20, 4.63]

# Metal-2 verticals (x) and pins
COLUMN = {name: round(x, 3) for name, x in COLUMN_X.items()}
DROP = {"OA": LATCH[1], "CKL": LATCH[2], "CKLB": LATCH[3], "OB": LATCH[4], "ENBA": 4.415}
QA_X = 3.325
QB_X = 4.60
WBL_STUB = 3.96
ENBB_X = 4.60
PIN_TOP = -17.80
D_BRANCH = 0.90       # depth in the driver's row
PIN_HALF = 0.16
PINS = {"D": ("m2", LATCH[1], -18.2), "QA": ("m2", QA_X, -18.2), "QB": ("m2", QB_X, -18.2)}


class Row:
    """A periphery row: u along x, d from its VSS rail toward its VDD rail."""

    def __init__(self, col, vss, sign):
        self.col, self.vss, self.sign = col, vss, sign
        self.d = col.d

    def y(self, depth):
        return self.vss + self.sign * depth

    def box(self, layer, u0, d0, u1, d1):
        self.d.box(layer, u0, self.y(d0), u1, self.y(d1))

    def square(self, layer, u, depth, size):
        self.box(layer, u - size / 2, depth - size / 2, u + size / 2, depth + size / 2)

    def licons(self, u, d0, d1):
        """A licon column on diffusion [d0, d1] under li; returns (li bottom, li top)."""
        depths = licon_column(d0, d1)
        for depth in depths:
            self.square("licon", u, depth, 0.17)
        self.box("li", u - 0.085, depths[0] - 0.165, u + 0.085, depths[-1] + 0.165)
        return depths[0] - 0.165, depths[-1] + 0.165

    def poly_contact(self, u, depth, along="y"):
        self.d.poly_contact(u, self.y(depth), li_along=along)
        self.col.npc.append((u, self.y(depth)))

    def mcon(self, u, depth, along="x"):
        self.square("mcon", u, depth, 0.17)
        hx, hy = (0.145, 0.115) if along == "x" else (0.115, 0.145)
        self.box("m1", u - hx, depth - hy, u + hx, depth + hy)

    def via1(self, u, depth, along="x"):
        self.square("via", u, depth, 0.15)
        hx, hy = (0.16, 0.13) if along == "x" else (0.13, 0.16)
        self.box("m1", u - hx, depth - hy, u + hx, depth + hy)
        self.box("m2", u - 0.13, depth - 0.16, u + 0.13, depth + 0.16)

    def via2(self, u, depth):
        self.square("via2", u, depth, 0.2)
        self.box("m2", u - 0.14, depth - 0.185, u + 0.14, depth + 0.185)
        self.box("m3", u - 0.165, depth - 0.165, u + 0.165, depth + 0.165)

    def gate(self, u, d0, d1, length=GATE):
        self.box("poly", u - length / 2, d0, u + length / 2, d1)

    def chain(self, kind, gates, contacts):
        """Diffusion under GATES [(u, w, l)], n from N_BASE up or p from P_TOP down, and a
        licon column on each region in CONTACTS (0 the left end, k after gate k-1).
        Returns each contacted region's (u, li bottom, li top)."""
        base = FINGER_BASE if kind == "finger" else N_BASE
        band = (lambda w: (base, base + w)) if kind != "p" else (lambda w: (P_TOP - w, P_TOP))
        edges = [(u - length / 2, u + length / 2) for u, w, length in gates]
        for (u, w, length), (a, b) in zip(gates, edges):
            self.box("diff", a, band(w)[0], b, band(w)[1])

        # Regions: the left end, between gates, the right end
        regions = [(edges[0][0] - 0.285, edges[0][0], gates[0][1], gates[0][1])]
        for k in range(1, len(gates)):
            regions.append((edges[k - 1][1], edges[k][0], gates[k - 1][1], gates[k][1]))
        regions.append((edges[-1][1], edges[-1][1] + 0.285, gates[-1][1], gates[-1][1]))

        found = {}
        for k, (x0, x1, left, right) in enumerate(regions):
            narrow, wide = min(left, right), max(left, right)
            self.box("diff", x0, band(narrow)[0], x1, band(narrow)[1])
            if wide > narrow:
                assert x1 - x0 >= OVERHANG + 0.08 - 1e-9, (kind, k, x1 - x0)
                a, b = (x0, x0 + OVERHANG) if left > right else (x1 - OVERHANG, x1)
                self.box("diff", a, band(wide)[0], b, band(wide)[1])
            if k in contacts:
                if k == 0:
                    u = x1 - 0.14
                elif k == len(regions) - 1:
                    u = x0 + 0.14
                else:
                    u = (x0 + x1) / 2
                found[k] = (u,) + self.licons(u, *band(narrow))
        return found

    def to_vss(self, contact):
        u, bottom, top = contact
        self.box("li", u - 0.085, 0, u + 0.085, top)

    def to_vdd(self, contact):
        u, bottom, top = contact
        self.box("li", u - 0.085, bottom, u + 0.085, fp.PERIPHERY_ROW)


class Column:
    def __init__(self, layout):
        self.d = Drawing(layout, "tl_col")
        self.npc = []
        rows = fp.periphery_rows()
        self.rows = [Row(self, vss, 1 if vdd > vss else -1) for vss, vdd in rows]


def receivers(col):
    """Both read-line receivers: lvt fingers beside the top rail, pMOS beside VDD."""
    row = col.rows[0]
    # Eight lvt fingers, RBLA's on the left, VSS shared between the two receivers
    gates = [(FINGER_START + 0.215 + FINGER_PITCH * k, FINGER, GATE) for k in range(8)]
    contacts = row.chain("finger", gates, set(range(9)))
    top = FINGER_BASE + FINGER
    for u, w, length in gates:
        row.gate(u, FINGER_BASE - 0.13, RECEIVER_BAR[0] + 0.05)
    row.box("lvtn", gates[0][0] - GATE / 2 - LVT_OVER, FINGER_BASE - LVT_OVER,
            gates[-1][0] + GATE / 2 + LVT_OVER, top + LVT_OVER)
    for first in (0, 4):
        row.box("poly", gates[first][0] - 0.075, RECEIVER_BAR[0],
                gates[first + 3][0] + 0.075, RECEIVER_BAR[1])
    for k in range(0, 9, 2):
        row.to_vss(contacts[k])

    # Two pMOS chains: RBL | MP3 (KEEPB) | K | MP2 (OUT) | VDD | MP1 (RBL) | OUT, B mirrored
    x = [contacts[k][0] for k in range(9)]
    chain_a = [(x[0], 0.42, GATE), (x[1], 0.42, GATE), (x[1] + MP1_STEP, 0.84, 0.30)]
    chain_b = [(x[7] - MP1_STEP, 0.84, 0.30), (x[7], 0.42, GATE), (x[8], 0.42, GATE)]
    pmos_a = row.chain("p", chain_a, {0, 2, 3})
    pmos_b = row.chain("p", chain_b, {0, 1, 3})
    row.to_vdd(pmos_a[2])
    row.to_vdd(pmos_b[1])

    # Keeper gates: pads fed straight down in li from the VSS and OUT contacts above them
    for (u, w, length), shift, contact in ((chain_a[0], -0.025, 0), (chain_a[1], 0.025, 1),
                                           (chain_b[1], -0.025, 7), (chain_b[2], 0.025, 8)):
        row.gate(u, KEEPER_PAD, P_TOP + 0.13)
        row.poly_contact(u + shift, KEEPER_PAD, along="y")
        above = contacts[contact][0]
        row.box("li", min(above, u + shift) - 0.085, contacts[contact][2],
                max(above, u + shift) + 0.085, KEEPER_PAD)
    for contact, p_contact in ((3, pmos_a[3]), (5, pmos_b[0])):
        above, below = contacts[contact][0], p_contact[0]
        row.box("li", min(above, below) - 0.085, contacts[contact][2],
                max(above, below) + 0.085, p_contact[1] + 0.1)

    # MP1 gates rise from the bars to contacts under the VDD tap, offset from VDD
    mp1_contact = {}
    for (u, w, length), shift, name in ((chain_a[2], 0.025, "RBLA"), (chain_b[0], -0.025, "RBLB")):
        row.gate(u, RECEIVER_BAR[0], HIGH + 0.165, length)
        row.poly_contact(u + shift, HIGH)
        row.mcon(u + shift, HIGH, along="x")
        mp1_contact[name] = u + shift

    # OUT: join the n contacts in metal 1 and drop to the latch rows
    for name, pair, depth in (("OA", (1, 3), 0.855), ("OB", (5, 7), 1.535)):
        for k in pair:
            row.mcon(x[k], depth)
        row.via1(DROP[name], depth)
        row.box("m1", DROP[name] - 0.16, depth - 0.13, x[pair[1]] + 0.145, depth + 0.13)

    # RBLA: keeper drain and MP1 contact in metal 1, then metal 3 over to its column
    drain = pmos_a[0][0]
    row.mcon(drain, 3.55, along="y")
    row.via1(RBLA_VIA[0], RBLA_VIA[1])
    row.via2(RBLA_VIA[0], RBLA_VIA[1])
    row.box("m1", RBLA_VIA[0] - 0.16, RBLA_VIA[1] - 0.13, mp1_contact["RBLA"] + 0.145, HIGH + 0.115)
    row.box("m1", drain - 0.115, 3.405, drain + 0.115, HIGH + 0.115)
    row.via2(COLUMN["RBLA"], RBLA_VIA[1])
    row.box("m3", RBLA_VIA[0] - 0.165, RBLA_VIA[1] - 0.165, COLUMN["RBLA"] + 0.165,
            RBLA_VIA[1] + 0.165)

    # RBLB: the same in metal 1 alone, its column being over the keeper
    drain = pmos_b[3][0]
    row.mcon(drain, 3.55, along="y")
    row.square("via", drain, 3.80, 0.15)
    row.box("m2", drain - 0.13, 3.64, drain + 0.13, 3.96)
    row.box("m1", mp1_contact["RBLB"] - 0.145, HIGH - 0.115, drain + 0.13, HIGH + 0.115)
    row.box("m1", drain - 0.13, 3.405, drain + 0.13, HIGH + 0.115)
    assert drain + 0.13 <= RIGHT + 1e-9 and abs(drain - COLUMN["RBLB"]) < 0.1


def latch(col, index, kind, din, q_column=None):
    """tl_olat or tl_wdrv in row INDEX, DIN landing at column DIN. Gate columns:
    X | DIN (n), Y (p) | CKL | CKLB | Y (n), DIN (p) | OUT | OUT (p), where OUT, the
    driver's input, is Y in tl_olat and X in tl_wdrv."""
    row = col.rows[index]
    n_widths, p_widths = WIDTHS[kind]
    g = LATCH + [LATCH[4] + OUTPUT_STEP[kind]]
    g.append(g[5] + 0.43)
    n = row.chain("n", [(g[k], n_widths[k], GATE) for k in range(6)], {0, 1, 3, 5, 6})
    p = row.chain("p", [(g[k], p_widths[k], GATE) for k in range(7)], {0, 1, 3, 5, 6, 7})
    n_top = [N_BASE + w for w in n_widths]
    p_bottom = [P_TOP - w for w in p_widths]
    n_end, p_end = N_BASE - 0.13, P_TOP + 0.13
    driver_x = kind == "wdrv"

    # Gates and their contacts
    row.gate(g[0], n_end, p_end)
    row.poly_contact(g[0], MIDDLE, along="x")
    row.gate(g[1], n_end, ABOVE_N + 0.165)
    row.poly_contact(g[1], ABOVE_N, along="x")
    row.gate(g[1], BELOW_P - 0.165, p_end)
    row.poly_contact(g[1], BELOW_P, along="x")
    row.gate(g[2], n_end, HIGH + 0.165)
    row.poly_contact(g[2], HIGH)
    if driver_x:
        row.gate(g[3], n_end, HIGH + 0.165)
        row.poly_contact(g[3], HIGH)
        row.gate(g[4], n_end, ABOVE_N + 0.165)
        row.poly_contact(g[4], ABOVE_N, along="x")
        row.gate(g[5], n_end, HIGH_BAR[1])
    else:
        row.gate(g[3], LOW - 0.165, p_end)
        row.poly_contact(g[3], LOW)
        row.gate(g[4], LOW_BAR[0], n_top[4] + 0.13)
        row.gate(g[5], LOW_BAR[0], HIGH_BAR[1])
        row.box("poly", g[4] - 0.075, LOW_BAR[0], g[5] + 0.075, LOW_BAR[1])
    row.gate(g[4], BELOW_P - 0.165, p_end)
    row.poly_contact(g[4], BELOW_P, along="x" if driver_x else "y")
    row.poly_contact(g[5], MIDDLE, along="x")
    row.gate(g[6], p_bottom[6] - 0.13, HIGH_BAR[1])
    row.box("poly", g[5] - 0.075, HIGH_BAR[0], g[6] + 0.075, HIGH_BAR[1])

    # Rails
    for k in (1, 5):
        row.to_vss(n[k])
    for k in (1, 5, 7):
        row.to_vdd(p[k])

    # X: li from its shared contacts to the inverter's gate, and on to the driver's in tl_wdrv
    x_u = n[3][0]
    row.box("li", x_u - 0.085, n[3][1], x_u + 0.085, p[3][2])
    row.box("li", g[0] - 0.165, MIDDLE - 0.085, (g[5] if driver_x else x_u) + 0.085,
            MIDDLE + 0.085)

    # Y: metal 1 from the left contacts over to the keeper's gates (and tl_olat's driver)
    y_u = n[0][0]
    track = Y_TRACK + (WDRV_Y_RAISE if driver_x else 0)
    row.mcon(y_u, n[0][1] + 0.165, along="y")
    row.mcon(y_u, p[0][2] - 0.165, along="y")
    row.box("m1", y_u - 0.115, n[0][1] + 0.02, y_u + 0.115, p[0][2] - 0.02)
    row.mcon(g[1], BELOW_P, along="y")
    row.box("m1", g[1] - 0.115, BELOW_P, g[1] + 0.115, track)
    y_drop = g[4] + WDRV_Y_DROP if driver_x else g[5]
    if driver_x:
        row.box("li", g[4], ABOVE_N - 0.085, y_drop + 0.085, ABOVE_N + 0.085)
        row.mcon(y_drop, ABOVE_N, along="y")
        row.box("m1", y_drop - 0.115, ABOVE_N, y_drop + 0.115, track)
    else:
        row.mcon(g[5], MIDDLE, along="y")
        row.box("m1", g[5] - 0.115, MIDDLE, g[5] + 0.115, track)
    row.box("m1", y_u - 0.115, track - 0.07, y_drop + 0.115, track + 0.07)

    # DIN: in tl_olat metal 1 joins the n gate to the p gate across X; tl_wdrv's D lands on both
    row.mcon(g[1], ABOVE_N)
    row.via1(din, ABOVE_N)
    d_column = None
    if driver_x:
        d_column = g[4] - 0.08
        row.mcon(d_column, BELOW_P, along="y")
        row.via1(d_column, BELOW_P, along="y")
    else:
        row.box("li", g[4] - 0.085, ABOVE_N - 0.085, g[4] + 0.085, BELOW_P + 0.165)
        row.mcon(g[4], ABOVE_N)
        row.box("m1", g[1] - 0.145, ABOVE_N - 0.115, g[4] + 0.145, ABOVE_N + 0.115)

    # Clocks: one contact each, straight under their drops
    for k in ((2, 3) if driver_x else (2,)):
        row.mcon(g[k], HIGH)
        row.via1(g[k], HIGH - 0.03)
        row.box("m1", g[k] - 0.16, HIGH - 0.16, g[k] + 0.16, HIGH + 0.115)
    if not driver_x:
        row.mcon(g[3], LOW)
        row.via1(g[3], LOW + 0.015)

    # Q: both contacts to metal 2 at Q_COLUMN (or straight up where None)
    q_u = n[6][0]
    depths = [(n[6][1] + n[6][2]) / 2, (p[6][1] + p[6][2]) / 2]
    for depth in depths:
        row.mcon(q_u, depth)
        if q_column is None:
            row.via1(q_u, depth)
        else:
            row.via1(q_column, depth)
            row.box("m1", q_u - 0.145, depth - 0.13, q_column + 0.16, depth + 0.13)
    return depths, d_column


def clamps(col):
    """Both clamps in row 1, under their read lines."""
    row = col.rows[1]
    found = row.chain("n", [(CLAMP[0], 0.42, GATE), (CLAMP[1], 0.42, GATE)], {0, 1, 2})
    row.to_vss(found[1])
    row.gate(CLAMP[0], N_BASE - 0.13, MIDDLE + 0.165)
    row.poly_contact(CLAMP[0], MIDDLE, along="x")
    row.gate(CLAMP[1], N_BASE - 0.13, ABOVE_N + 0.165)
    row.poly_contact(CLAMP[1], ABOVE_N, along="x")

    # Read lines down onto their drains
    for k, name in ((0, "RBLA"), (2, "RBLB")):
        u, bottom, top = found[k]
        depth = (bottom + top) / 2
        row.mcon(u, depth, along="y")
        row.via1(u, depth, along="y")
        row.box("m2", min(u, COLUMN[name]) - 0.13, depth - 0.16, max(u, COLUMN[name]) + 0.13,
                depth + 0.16)

    # ENBA from its metal-2 drop, ENBB from metal 3 through a via stack beside it
    row.mcon(CLAMP[0], MIDDLE)
    row.via1(DROP["ENBA"], MIDDLE)
    row.box("m1", CLAMP[0] - 0.145, MIDDLE - 0.13, DROP["ENBA"] + 0.16, MIDDLE + 0.13)
    row.mcon(CLAMP[1], ABOVE_N)
    row.via1(DROP["ENBA"], ABOVE_N)
    row.via2(DROP["ENBA"], ABOVE_N)
    row.box("m1", DROP["ENBA"] - 0.16, ABOVE_N - 0.13, CLAMP[1] + 0.145, ABOVE_N + 0.13)
    row.box("m3", DROP["ENBA"] - 0.165, ABOVE_N - 0.165, ENBB_X + 0.15, ABOVE_N + 0.165)
    return row.y(MIDDLE), row.y(ABOVE_N), row.y((found[0][1] + found[0][2]) / 2)


def profile(col):
    """The edge bands, the rails' contacts and the buses."""
    d = col.d
    for layer, y0, y1 in fp.bands():
        if layer == "hvtp" and round(y1, 3) == round(col.rows[0].y(fp.WELL_EDGE), 3):
            # The receivers' row: hvtp starts 0.38 clear of their lvtn
            col.rows[0].box("hvtp", 0, RECEIVER_HVT, WIDTH, fp.PERIPHERY_ROW - fp.HVTP_RAIL)
            continue
        d.box(layer, 0, y0, WIDTH, y1)
    for y, net in fp.RAILS[1:]:
        for k in range(10):
            d.square("licon", 0.30 + 0.5 * k, y, 0.17)
            d.square("mcon", 0.30 + 0.5 * k, y, 0.17)
    for name, y in fp.BUS.items():
        d.box("m3", 0, y - fp.BUS_WIDTH / 2, WIDTH, y + fp.BUS_WIDTH / 2)


def vertical(d, x, y0, y1, half=0.13):
    d.box("m2", x - half, min(y0, y1), x + half, max(y0, y1))


def bus_via(d, x, y):
    d.square("via2", x, y, 0.2)
    d.box("m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def draw_col(layout):
    """The unlabelled slice, cell tl_col: x 0 to BIT_PITCH, y BOTTOM to 0."""
    col = Column(layout)
    d = col.d
    profile(col)
    receivers(col)
    qa_depths, _ = latch(col, 1, "olat", DROP["OA"])
    latch(col, 2, "olat", DROP["OB"], q_column=QB_X)
    wbl_depths, d_column = latch(col, 3, "wdrv", DROP["OA"], q_column=WBL_STUB)
    enba_y, enbb_y, clamp_y = clamps(col)
    row = col.rows

    # Column lines from the array: WBL to the driver, read lines to their clamps
    wbl_y = row[3].y(wbl_depths[1])
    vertical(d, COLUMN["WBL"], 0, wbl_y - 0.185)
    for name in ("RBLA", "RBLB"):
        vertical(d, COLUMN[name], 0, clamp_y)

    # WBL: over to the driver's output in metal 3
    d.box("m2", COLUMN["WBL"] - 0.13, wbl_y - 0.185, 0.54, wbl_y + 0.185)
    d.square("via2", 0.40, wbl_y, 0.2)
    d.box("m3", 0.235, wbl_y - 0.165, WBL_STUB + 0.165, wbl_y + 0.165)
    d.square("via2", WBL_STUB, wbl_y, 0.2)
    d.box("m2", WBL_STUB - 0.14, wbl_y - 0.185, WBL_STUB + 0.14, wbl_y + 0.185)
    vertical(d, WBL_STUB, wbl_y, row[3].y(wbl_depths[0]))

    # Latch clocks and clamp enables from their buses
    ends = {"CKL": row[3].y(HIGH - 0.03), "CKLB": row[3].y(HIGH - 0.03),
            "OA": row[1].y(ABOVE_N), "OB": row[2].y(ABOVE_N), "ENBA": enba_y}
    starts = {"CKL": fp.BUS["CKL"], "CKLB": fp.BUS["CKLB"], "ENBA": fp.BUS["ENBA"],
              "OA": row[0].y(0.855), "OB": row[0].y(1.535)}
    for name, x in DROP.items():
        if name in fp.BUS:
            bus_via(d, x, starts[name])
        vertical(d, x, starts[name], ends[name])
    d.box("m3", ENBB_X - 0.15, enbb_y - 0.165, ENBB_X + 0.15, fp.BUS["ENBB"])

    # D: a branch over to the driver latch's p gate, below the clock drops' ends
    d_y = row[3].y(D_BRANCH)
    d.box("m2", DROP["OA"] - 0.13, d_y - 0.13, d_column + 0.13, d_y + 0.13)
    vertical(d, d_column, d_y, row[3].y(BELOW_P))

    # Outputs and D down to the bottom edge
    for x, top in ((QA_X, row[1].y(qa_depths[1])), (QB_X, row[2].y(1.16)),
                   (DROP["OA"], row[3].y(ABOVE_N))):
        vertical(d, x, fp.BOTTOM, top)
        d.box("m2", x - PIN_HALF, fp.BOTTOM, x + PIN_HALF, PIN_TOP)

    implant(d, col.npc)
    return d.top


def implant(d, contacts):
    """Poly-contact implant, one box over pieces closer than its spacing."""
    boxes = [db.DBox(x - 0.185, y - 0.185, x + 0.185, y + 0.185) for x, y in contacts]
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[j]
                gap_x = max(a.left - b.right, b.left - a.right, 0)
                gap_y = max(a.bottom - b.top, b.bottom - a.top, 0)
                if gap_x ** 2 + gap_y ** 2 < 0.27 ** 2:
                    boxes[i] = a + b
                    del boxes[j]
                    merged = True
                    break
            if merged:
                break
    for box in boxes:
        d.box("npc", box.left, box.bottom, box.right, box.top)


def draw(path):
    """The slice with its port labels, and the array's contacts on the shared top rail."""
    layout = db.Layout()
    layout.dbu = 0.001
    col = draw_col(layout)
    col.name = "tl_col_slice"
    d = Drawing(layout, "tl_col")
    d.place(col, 0, 0)

    # The array's rail contacts over bit 0, which the slice leaves to it
    x = (0.25 - bit_x(0)) % 0.5
    while x < WIDTH - 0.2:
        if x > 0.2:
            d.square("licon", x, 0, 0.17)
            d.square("mcon", x, 0, 0.17)
        x += 0.5

    # The neighbours' well past both ends
    for layer, y0, y1 in fp.bands():
        if layer == "nwell":
            d.box("nwell", -0.18, y0, 0, y1)
            d.box("nwell", WIDTH, y0, WIDTH + 0.18, y1)

    # Label the ports
    for name, (layer, x, y) in PINS.items():
        d.label(layer, x, y, name)
    for name, x in COLUMN.items():
        d.label("m2", x, -0.15, name)
    for name, y in fp.BUS.items():
        d.label("m3", 0.5, y, name)
    for y, net in fp.RAILS:
        d.label("m1", 2.6, y, net)
    write(layout, d.top, path)


def main(argv):
    out = argv[0] if argv else "build/layout/tl_col.gds"
    draw(out)
    print("tl_col.py: wrote %s (%.2f x %.2f um)" % (out, WIDTH, -fp.BOTTOM))


if __name__ == "__main__":
    main(sys.argv[1:])
