"""tl_row layout"""
import os
import sys

import klayout.db as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "lvtn": (125, 44), "via3": (70, 44), "m4": (71, 20),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# Bit cell widths, as cells/tl_bit.spice
W_MN1 = 2.94          # two fingers
W_MP1 = 0.42
W_MN2 = 0.42
W_MP2 = 0.42
W_MPF = 0.42
W_MNF = 0.42
W_MNW = 1.47
W_MN3 = 0.84
W_MP3 = 0.84
W_MRA = 0.84
W_MRB = 0.84

# Decoder and WWLB driver widths, as cells/tl_dec.spice and cells/tl_wwlb.spice
W_STACK = 1.0         # NAND4 nMOS
W_PULL_UP = 0.84      # NAND4 pMOS
W_FINGER = 0.75       # driver: 4 pMOS and 2 nMOS fingers
W_WWLB = 0.84
GATE = 0.15           # L
LONG_GATE = 0.18      # L of the write pass and I1's fingers, over their n diffusion

# Row section (y): rails centred on y = 0 (VSS) and y = H (VDD)
TAP = 0.145           # tap half height, shared with the mirrored row
MARGIN = 0.74         # rail centre to the nearest diffusion
LOW_CON = 0.465       # poly contacts over the VSS tap, 0.235 from it as from p diffusion
TOP_CON_DROP = 0.42   # poly contacts under the VDD tap, 0.19 from it
LVT_TO_HVT = 0.74     # lvt nMOS to hvt pMOS (lvtn.9)
LVT_OVER = 0.18       # lvtn past its gates (lvtn.4b)
HVT_OVER = 0.18       # hvtp past its gates (hvtp.3)
LVT_HVT_SPACE = 0.38  # lvtn to hvtp (lvtn.9)
DEC_GAP = 0.595       # poly contact 0.19 from n and 0.235 from p diffusion
N_TO_WELL = 0.34
WELL_OVER_P = 0.18
TALL = max(W_MNW, W_MN1 / 2)
SHORT = max(W_MN3, W_MRA, W_MRB)
SPAN = max(TALL + LVT_TO_HVT + max(W_MPF, W_MP2, W_MP1),
           SHORT + LVT_TO_HVT + W_MP3)
N_BOTTOM = MARGIN
P_TOP = round(N_BOTTOM + SPAN, 3)
H = round(P_TOP + MARGIN, 3)
TOP_CON = round(H - TOP_CON_DROP, 3)
# The decoder has no contact under its nMOS, so its bands open wider there
DEC_BOTTOM = round(min(N_BOTTOM, P_TOP - W_PULL_UP - DEC_GAP - W_STACK), 3)
assert DEC_BOTTOM >= TAP + 0.27
S_CON = N_BOTTOM + TALL + 0.275      # S bar contact, 0.19 over the tall fingers
R_ROUTE = N_BOTTOM + SHORT + 0.37    # R joined in li between the bands
DEC_CON = DEC_BOTTOM + W_STACK + 0.275
TRACK = {"WWLB": LOW_CON, "RWLA": LOW_CON + 0.63, "RWLB": LOW_CON + 1.26,
         "WWL": TOP_CON}              # metal 3


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# Well and implant edges
WELL_LOW = snap((max(N_BOTTOM + max(SHORT, W_WWLB), DEC_BOTTOM + W_STACK) + N_TO_WELL
                 + P_TOP - max(W_MP3, W_PULL_UP, W_WWLB) - WELL_OVER_P) / 2)
WELL_HIGH = max(WELL_LOW, snap(N_BOTTOM + TALL + N_TO_WELL))
SDM_LOW, SDM_HIGH = 0.44, H - 0.44
SDM_MID = snap((N_BOTTOM + max(TALL, SHORT) + 0.125
                + P_TOP - max(W_MP3, W_PULL_UP, W_WWLB) - 0.125) / 2)
assert WELL_HIGH <= P_TOP - max(W_MPF, W_MP2, W_MP1) - WELL_OVER_P
# hvtp over the tall lvt fingers starts 0.38 above their lvtn
HVT_TALL = round(P_TOP - max(W_MPF, W_MP2, W_MP1) - HVT_OVER, 3)
assert N_BOTTOM + TALL + LVT_OVER + LVT_HVT_SPACE <= HVT_TALL + 1e-9
assert N_BOTTOM + SHORT + LVT_OVER + LVT_HVT_SPACE <= WELL_LOW <= P_TOP - W_MP3 - HVT_OVER
assert N_BOTTOM + max(TALL, SHORT) + 0.125 <= SDM_MID
assert SDM_MID <= P_TOP - max(W_MP3, W_PULL_UP, W_WWLB) - 0.125

# Column plan (x)
BIT_PITCH = 5.19
SHIFT = 0.135         # half a diffusion space at each mirrored cell edge
WELL_STEP = 3.33      # bit cell: tall nMOS on its left, MP3 on its right
DEC_PITCH = 4.83
WWLB_WIDTH = 1.0 if WELL_HIGH == WELL_LOW else 1.24
PORTS = "WAB"
LINE_PITCH = 0.40     # address lines, metal 2
LINE_FIRST = 0.30
LINE_WIDTH = 0.26
INPUT_TRACK = [0.44 + 0.40 * i for i in range(4)]   # decoder inputs, metal 1
INPUT_SPAN = (0.10, 3.30)
WL_CLIMB = 3.55


def address_lines(port):
    """Metal-2 lines over one decoder, left to right."""
    names = []
    for i in range(4):
        names += ["%sT%d" % (port, i), "%sC%d" % (port, i)]
    return names


def licon_column(y0, y1):
    """Centres of the licons that a diffusion band [y0, y1] takes, 0.34 um apart."""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34) + 1)
    span = 0.17 + 0.34 * (count - 1)
    first = (y0 + y1 - span) / 2 + 0.085
    return [first + 0.34 * i for i in range(count)]


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)
        self.index = {k: layout.layer(*v) for k, v in LAYER.items()}
        self.label_index = {k: layout.layer(*v) for k, v in LABEL.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.Box(round(min(x0, x1) * 1000), round(min(y0, y1) * 1000),
                   round(max(x0, x1) * 1000), round(max(y0, y1) * 1000)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.top.shapes(self.label_index[layer]).insert(
            db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))

    def place(self, cell, x, y, mirror_x=False, mirror_y=False):
        if mirror_x and mirror_y:
            rotation = db.Trans.R180
        elif mirror_x:
            rotation = db.Trans.M90
        elif mirror_y:
            rotation = db.Trans.M0
        else:
            rotation = db.Trans.R0
        trans = db.Trans(rotation, round(x * 1000), round(y * 1000))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    # Contact a diffusion band with a column of licons under li
    def diff_contact(self, x, band):
        ys = licon_column(*band)
        for y in ys:
            self.square("licon", x, y, 0.17)
        self.box("li", x - 0.085, ys[0] - 0.165, x + 0.085, ys[-1] + 0.165)
        return ys

    # Contact poly through a licon, with li long in x or y
    def poly_contact(self, x, y, li_along="y"):
        self.square("licon", x, y, 0.17)
        self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        if li_along == "y":
            self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        else:
            self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)

    def mcon(self, x, y, m1=True):
        self.square("mcon", x, y, 0.17)
        if m1:
            self.box("m1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def via(self, x, y):
        self.square("via", x, y, 0.15)

    # Climb from li to metal 2
    def up_to_m2(self, x, y, via_y=None):
        via_y = y if via_y is None else via_y
        self.square("mcon", x, y, 0.17)
        self.box("m1", x - 0.16, min(y - 0.115, via_y - 0.13), x + 0.16, max(y + 0.115, via_y + 0.13))
        self.square("via", x, via_y, 0.15)
        self.box("m2", x - 0.14, via_y - 0.16, x + 0.14, via_y + 0.16)

    # Climb from li to a metal 3 track
    def up_to_m3(self, x, y, track, via_y=None):
        via_y = y if via_y is None else via_y
        self.up_to_m2(x, y, via_y)
        self.box("m2", x - 0.14, min(via_y, track) - 0.185, x + 0.14, max(via_y, track) + 0.185)
        self.square("via2", x, track, 0.2)

    def gate(self, x, y0, y1):
        self.box("poly", x - GATE / 2, y0, x + GATE / 2, y1)


def n_band(width, bottom=N_BOTTOM):
    return (bottom, bottom + width)


def p_band(width):
    return (P_TOP - width, P_TOP)


def narrower(a, b):
    return a if a[1] - a[0] <= b[1] - b[0] else b


def well(d, x0, x1, bottom, hvt=None):
    """N-well over [x0, x1] from BOTTOM to past the VDD tap, with its hvt implant from
    HVT (the well's bottom if None)."""
    d.box("nwell", x0, bottom, x1, H + TAP + 0.18)
    d.box("hvtp", x0, bottom if hvt is None else hvt, x1, SDM_HIGH)


def rails(d, x0, x1):
    """Taps, li and metal-1 rails and implants along [x0, x1], centred on the edges."""
    for y in (0, H):
        d.box("tap", x0, y - TAP, x1, y + TAP)
        d.box("li", x0, y - 0.085, x1, y + 0.085)
        d.box("m1", x0, y - 0.165, x1, y + 0.165)
    x = x0 + 0.25
    while x < x1 - 0.2:
        for y in (0, H):
            d.square("licon", x, y, 0.17)
            d.square("mcon", x, y, 0.17)
        x += 0.5
    d.box("psdm", x0 - 0.125, -TAP - 0.125, x1 + 0.125, SDM_LOW)
    d.box("nsdm", x0 - 0.125, SDM_LOW, x1 + 0.125, SDM_MID)
    d.box("psdm", x0 - 0.125, SDM_MID, x1 + 0.125, SDM_HIGH)
    d.box("nsdm", x0 - 0.125, SDM_HIGH, x1 + 0.125, H + TAP + 0.125)
    # Close the well past the row's ends; the last bit is mirrored, tall side out
    d.box("nwell", x0 - 0.18, WELL_LOW, x0, H + TAP + 0.18)
    d.box("nwell", x1, WELL_HIGH, x1 + 0.18, H + TAP + 0.18)


def vss_stub(d, x, ys):
    d.box("li", x - 0.085, 0, x + 0.085, ys[-1] + 0.165)


def vdd_stub(d, x, ys):
    d.box("li", x - 0.085, ys[0] - 0.165, x + 0.085, H)


def draw_bit(layout):
    """One bit cell, nets as cells/tl_bit.spice; odd columns place it mirrored in x."""
    d = Drawing(layout, "tl_row_bit")
    X = lambda v: SHIFT + v
    c1, c2, c3, c7, c8, c4, c5, c6, c9 = (X(v) for v in (0.375, 0.955, 1.385, 1.965, 2.425, 3.005, 3.57, 4.56, 3.945))
    wide_w, narrow_f, narrow_2 = n_band(W_MNW), n_band(W_MNF), n_band(W_MN2)
    finger, short_3, short_a, short_b = n_band(W_MN1 / 2), n_band(W_MN3), n_band(W_MRA), n_band(W_MRB)
    pf, p2, p1, p3 = p_band(W_MPF), p_band(W_MP2), p_band(W_MP1), p_band(W_MP3)

    # Draw the n diffusion: WBL | MNW | S | MNF | F | MN2 | VSS | MN1a | SB | MN1b | VSS | MN3 | R | MRA | RBLA
    for (a, b), band in (((0, 0.78), wide_w), ((0.78, 1.17), narrow_f), ((1.17, 1.535), narrow_2),
                         ((1.535, 2.82), finger), ((2.82, 3.285), short_3), ((3.285, 3.93), short_a)):
        d.box("diff", X(a), band[0], X(b), band[1])
    # Draw R | MRB | RBLB
    d.box("diff", X(4.20), short_b[0], X(4.92), short_b[1])
    # Draw the p diffusion: S | MPF | F | MP2 | VDD | MP1 | SB, and over the read passes R | MP3 | VDD
    for (a, b), band in (((0, 1.17), pf), ((1.17, 1.665), p2), ((1.665, 2.34), p1)):
        d.box("diff", X(a), band[0], X(b), band[1])
    d.box("diff", X(3.55), p3[0], X(4.34), p3[1])

    # Mark lvt over the write pass, I1's pull-down and the read passes
    for first, last, length, top in ((c1, c1, LONG_GATE, W_MNW), (c7, c8, LONG_GATE, W_MN1 / 2),
                                     (c5, c6, GATE, max(W_MRA, W_MRB))):
        d.box("lvtn", first - length / 2 - LVT_OVER, N_BOTTOM - LVT_OVER,
              last + length / 2 + LVT_OVER, N_BOTTOM + top + LVT_OVER)
    # Raise the well over the tall fingers, so it clears them by 0.34, and its hvtp
    # further, clear of their lvtn
    well(d, 0, X(WELL_STEP), WELL_HIGH, hvt=HVT_TALL)
    well(d, X(WELL_STEP), BIT_PITCH, WELL_LOW)

    for y in (LOW_CON, TOP_CON):
        d.box("npc", 0, y - 0.185, BIT_PITCH, y + 0.185)
    d.box("npc", X(2.01), S_CON - 0.185, X(2.38), S_CON + 0.185)

    # Draw the gates
    end_n = N_BOTTOM - 0.13
    d.gate(c1, end_n, TOP_CON + 0.165)                   # WWL: MNW, MPF
    d.gate(c2, LOW_CON - 0.165, narrow_f[1] + 0.13)      # WWLB: MNF
    d.gate(c3, end_n, TOP_CON + 0.165)                   # SB: MN2, MP2
    d.gate(c7, end_n, P_TOP + 0.13)                      # S: MN1a, MP1
    d.gate(c8, end_n, S_CON + 0.165)                     # S: MN1b
    d.gate(c4, end_n, TOP_CON + 0.165)                   # SB: MN3
    d.gate(c5, LOW_CON - 0.165, short_a[1] + 0.13)       # RWLA: MRA
    d.gate(c6, LOW_CON - 0.165, short_b[1] + 0.13)       # RWLB: MRB
    d.gate(c9, p3[0] - 0.13, TOP_CON + 0.165)            # SB: MP3
    for x, top in ((c1, wide_w[1]), (c7, finger[1]), (c8, finger[1])):
        d.box("poly", x - LONG_GATE / 2, end_n, x + LONG_GATE / 2, top + 0.13)
    d.box("poly", c7 - GATE / 2, S_CON - 0.165, c8 + GATE / 2, S_CON + 0.165)   # S bar
    d.box("poly", c4 - GATE / 2, TOP_CON - 0.165, c9 + GATE / 2, TOP_CON + 0.165)   # SB bar

    # Contact the n diffusion
    wbl = d.diff_contact(X(0.145), wide_w)
    s_n = d.diff_contact(X(0.645), wide_w)
    f_n = d.diff_contact(X(1.17), narrower(narrow_f, narrow_2))
    vss1 = d.diff_contact(X(1.665), finger)
    sb_n = d.diff_contact(X(2.195), finger)
    vss2 = d.diff_contact(X(2.685), finger)
    r_n = d.diff_contact(X(3.285), narrower(short_3, short_a))
    rbla = d.diff_contact(X(3.785), short_a)
    r_n2 = d.diff_contact(X(4.345), short_b)
    rblb = d.diff_contact(X(4.775), short_b)
    # Contact the p diffusion
    s_p = d.diff_contact(X(0.145), pf)
    f_p = d.diff_contact(X(1.17), narrower(pf, p2))
    vdd1 = d.diff_contact(X(1.665), narrower(p2, p1))
    sb_p = d.diff_contact(X(2.195), p1)
    r_p = d.diff_contact(X(3.695), p3)
    vdd3 = d.diff_contact(X(4.195), p3)

    # Tie to the rails
    vss_stub(d, X(1.665), vss1)
    vss_stub(d, X(2.685), vss2)
    vdd_stub(d, X(1.665), vdd1)
    vdd_stub(d, X(4.195), vdd3)

    # Join S in li along the gap to the bar contact
    d.poly_contact(X(2.195), S_CON, li_along="x")
    d.box("li", X(0.06), S_CON - 0.085, X(2.36), S_CON + 0.085)
    d.box("li", X(0.06), S_CON - 0.085, X(0.23), s_p[-1] + 0.165)
    d.box("li", X(0.56), s_n[0] - 0.165, X(0.73), S_CON + 0.085)
    # Join R in li along the gap to both read passes and I3
    d.box("li", X(3.20), R_ROUTE - 0.085, X(4.43), R_ROUTE + 0.085)
    d.box("li", X(3.20), r_n[0] - 0.165, X(3.37), R_ROUTE + 0.085)
    d.box("li", X(4.26), r_n2[0] - 0.165, X(4.43), R_ROUTE + 0.085)
    d.box("li", X(3.61), R_ROUTE - 0.085, X(3.78), r_p[-1] + 0.165)
    # Join F in metal 1
    d.mcon(X(1.17), f_n[0], m1=False)
    d.mcon(X(1.17), f_p[-1], m1=False)
    d.box("m1", X(1.055), f_n[0] - 0.145, X(1.285), f_p[-1] + 0.145)
    # Join SB in metal 1 to both gate contacts along the top
    d.poly_contact(X(1.10), TOP_CON, li_along="x")
    d.box("poly", c3 - GATE / 2, TOP_CON - 0.165, X(1.235), TOP_CON + 0.165)
    d.poly_contact(X(3.33), TOP_CON, li_along="x")
    d.mcon(X(2.195), sb_n[0], m1=False)
    d.mcon(X(2.195), sb_p[-1], m1=False)
    d.mcon(X(1.10), TOP_CON, m1=False)
    d.mcon(X(3.33), TOP_CON, m1=False)
    d.box("m1", X(2.08), sb_n[0] - 0.145, X(2.31), TOP_CON + 0.115)
    d.box("m1", X(0.955), TOP_CON - 0.115, X(3.475), TOP_CON + 0.115)

    # Take WWL from c1's top contact to its track
    d.poly_contact(X(0.60), TOP_CON, li_along="x")
    d.box("poly", c1 - GATE / 2, TOP_CON - 0.165, X(0.735), TOP_CON + 0.165)
    d.up_to_m3(X(0.60), TOP_CON, TRACK["WWL"], via_y=TOP_CON - 0.015)
    # WWLB, RWLA, RWLB: contacts under the n devices
    d.poly_contact(c2, LOW_CON, li_along="x")
    d.up_to_m3(c2, LOW_CON, TRACK["WWLB"])
    d.poly_contact(c5, LOW_CON, li_along="x")
    d.box("li", X(3.145), LOW_CON - 0.085, c5, LOW_CON + 0.085)
    d.up_to_m3(X(3.23), LOW_CON, TRACK["RWLA"])
    d.poly_contact(c6, LOW_CON, li_along="x")
    d.box("li", X(4.145), LOW_CON - 0.085, c6, LOW_CON + 0.085)
    d.up_to_m3(X(4.23), LOW_CON, TRACK["RWLB"])

    # Column lines, metal 2 through the row
    for x, ys in ((0.145, wbl), (3.785, rbla), (4.775, rblb)):
        d.up_to_m2(X(x), ys[0])
        d.box("m2", X(x) - 0.13, 0, X(x) + 0.13, H)
    return d.top


# Column-line centres in a bit cell drawn as is
COLUMN_X = {"WBL": SHIFT + 0.145, "RBLA": SHIFT + 3.785, "RBLB": SHIFT + 4.775}


def decoder(d, x0, track):
    """tl_dec at x0: NAND4 under its port's eight address lines, and its driver."""
    X = lambda v: x0 + v
    inputs = [X(0.665 + 0.5 * i) for i in range(4)]
    drivers = [X(2.80 + 0.5 * i) for i in range(4)]
    stack, finger_n = n_band(W_STACK, DEC_BOTTOM), n_band(W_FINGER, DEC_BOTTOM)
    pull_up, finger_p = p_band(W_PULL_UP), p_band(W_FINGER)

    # Draw the n diffusion: N | A | B | C | D | VSS | driver | WL | driver | VSS; both
    # bands narrow 0.25 past D (poly.7)
    d.box("diff", X(0.135), stack[0], X(2.49), stack[1])
    d.box("diff", X(2.49), finger_n[0], X(3.695), finger_n[1])
    # Draw the p diffusion: VDD | A | N | B | VDD | C | N | D | VDD | 4 driver fingers
    d.box("diff", X(0.135), pull_up[0], X(2.49), pull_up[1])
    d.box("diff", X(2.49), finger_p[0], X(4.695), finger_p[1])
    well(d, X(0), X(DEC_PITCH), WELL_LOW)
    d.box("npc", X(0), DEC_CON - 0.185, X(DEC_PITCH), DEC_CON + 0.185)

    # Draw the gates and the driver's gate bar
    for x in inputs + drivers[:2]:
        d.gate(x, DEC_BOTTOM - 0.13, P_TOP + 0.13)
    for x in drivers[2:]:
        d.gate(x, DEC_CON - 0.165, P_TOP + 0.13)
    d.box("poly", drivers[0] - GATE / 2, DEC_CON - 0.165, X(4.685), DEC_CON + 0.165)

    # Contact the diffusion
    n_n = d.diff_contact(X(0.28), stack)
    for x in (2.55, 3.55):
        vss_stub(d, X(x), d.diff_contact(X(x), finger_n))
    wl_n = d.diff_contact(X(3.05), finger_n)
    n_p = [d.diff_contact(X(x), pull_up) for x in (0.915, 1.915)]
    for x in (0.28, 1.415):
        vdd_stub(d, X(x), d.diff_contact(X(x), pull_up))
    for x in (2.55, 3.55, 4.55):
        vdd_stub(d, X(x), d.diff_contact(X(x), finger_p))
    wl_p = [d.diff_contact(X(x), finger_p) for x in (3.05, 4.05)]

    # Take each input from its gate down to its own metal-1 track
    for x, y in zip(inputs, INPUT_TRACK):
        d.poly_contact(x, DEC_CON, li_along="y")
        d.box("li", x - 0.085, y - 0.085, x + 0.085, DEC_CON)
        d.mcon(x, y, m1=False)
        d.box("m1", X(INPUT_SPAN[0]), y - 0.13, X(INPUT_SPAN[1]), y + 0.13)

    # Join N in metal 1 over the pull-ups, down to the driver's gate bar
    d.box("li", X(0.195), n_n[-1], X(0.365), DEC_CON + 0.155)
    d.mcon(X(0.28), DEC_CON + 0.07)
    d.poly_contact(X(4.55), DEC_CON, li_along="y")
    d.mcon(X(4.55), DEC_CON)
    top = n_p[0][-1]
    for ys, x in zip(n_p, (0.915, 1.915)):
        d.mcon(X(x), ys[-1], m1=False)
    d.box("m1", X(0.135), top - 0.115, X(4.695), top + 0.115)
    d.box("m1", X(0.135), DEC_CON - 0.045, X(0.425), top)
    d.box("m1", X(4.405), DEC_CON - 0.115, X(4.695), top)

    # Join WL in li across the gap, then climb to its metal-3 track
    d.box("li", X(2.965), wl_n[-1], X(3.135), wl_p[0][0])
    d.box("li", X(2.965), DEC_CON - 0.085, X(4.135), DEC_CON + 0.085)
    d.box("li", X(3.965), DEC_CON - 0.085, X(4.135), wl_p[1][0])
    d.box("li", X(WL_CLIMB) - 0.085, DEC_CON - 0.085, X(WL_CLIMB) + 0.085, DEC_CON + 0.155)
    d.up_to_m3(X(WL_CLIMB), DEC_CON + 0.07, track)
    return X(WL_CLIMB)


def wwlb_driver(d, x0):
    """tl_wwlb at x0: WWLB = !WWL, input from the WWL track."""
    X = lambda v: x0 + SHIFT + v
    gx = X(0.36)
    n, p = n_band(W_WWLB), p_band(W_WWLB)

    # Draw the inverter
    d.box("diff", X(0), n[0], X(0.72), n[1])
    d.box("diff", X(0), p[0], X(0.72), p[1])
    # Step the well up 0.34 before the first bit's tall fingers, its hvtp clear of their lvtn
    step = X(0.72) + WELL_OVER_P
    well(d, x0, step, WELL_LOW)
    well(d, step, x0 + WWLB_WIDTH, WELL_HIGH, hvt=HVT_TALL)
    d.gate(gx, N_BOTTOM - 0.13, TOP_CON + 0.165)
    d.box("poly", gx - GATE / 2, TOP_CON - 0.165, X(0.71), TOP_CON + 0.165)
    d.box("npc", x0, TOP_CON - 0.185, x0 + WWLB_WIDTH, TOP_CON + 0.185)
    vss_stub(d, X(0.145), d.diff_contact(X(0.145), n))
    vdd_stub(d, X(0.145), d.diff_contact(X(0.145), p))

    # Take WWL in and WWLB out on their tracks
    out_n = d.diff_contact(X(0.575), n)
    out_p = d.diff_contact(X(0.575), p)
    d.box("li", X(0.49), LOW_CON - 0.085, X(0.66), out_p[-1] + 0.165)
    d.poly_contact(X(0.575), TOP_CON, li_along="x")
    d.up_to_m3(X(0.575), TOP_CON, TRACK["WWL"], via_y=TOP_CON - 0.015)
    d.box("li", X(0.41), LOW_CON - 0.085, X(0.74), LOW_CON + 0.085)
    d.up_to_m3(X(0.575), LOW_CON, TRACK["WWLB"])
    return X(0.575)


FIRST_BIT = 3 * DEC_PITCH + WWLB_WIDTH
READ_GAP = 0.44        # added where mirrored cells put RBLB beside RBLB, which move oppositely
WIDTH = FIRST_BIT + 8 * BIT_PITCH + 4 * READ_GAP


def bit_x(n):
    """Left edge of bit n's cell: a read gap after every even bit."""
    return FIRST_BIT + n * BIT_PITCH + (n + 1) // 2 * READ_GAP


def line_x(port, name):
    """Centre of an address line: port k's decoder starts at k * DEC_PITCH."""
    return PORTS.index(port) * DEC_PITCH + LINE_FIRST + LINE_PITCH * address_lines(port).index(name)


def column_x(name, n):
    x0 = bit_x(n)
    x = COLUMN_X[name]
    return x0 + (BIT_PITCH - x if n % 2 else x)


def read_gap(d, x0):
    """Well, hvt implant and poly-contact implant carried across a read gap."""
    well(d, x0, x0 + READ_GAP, WELL_LOW)
    for y in (LOW_CON, TOP_CON):
        d.box("npc", x0, y - 0.185, x0 + READ_GAP, y + 0.185)


def draw_body(layout):
    """The bare row: no label, no address via."""
    d = Drawing(layout, "tl_row_body")
    bit = draw_bit(layout)

    # Draw the rails, decoders, WWLB driver and bits
    rails(d, 0, WIDTH)
    start = {}
    for k, line in enumerate(("WWL", "RWLA", "RWLB")):
        start[line] = decoder(d, k * DEC_PITCH, TRACK[line])
    start["WWLB"] = wwlb_driver(d, 3 * DEC_PITCH)
    for n in range(8):
        if n % 2:
            d.place(bit, bit_x(n) + BIT_PITCH, 0, mirror_x=True)
        else:
            d.place(bit, bit_x(n), 0)
            read_gap(d, bit_x(n) + BIT_PITCH)

    # Run the wordlines in metal 3 and the address lines in metal 2
    for line, x in start.items():
        d.box("m3", x - 0.165, TRACK[line] - 0.165, WIDTH, TRACK[line] + 0.165)
    for port in PORTS:
        for name in address_lines(port):
            x = line_x(port, name)
            d.box("m2", x - LINE_WIDTH / 2, 0, x + LINE_WIDTH / 2, H)
    return d.top


def address_vias(d, address, y0=0.0, mirrored=False):
    """One via a decoder input: bit i of ADDRESS picks the true line, else the complement."""
    for port in PORTS:
        for i in range(4):
            name = "%s%s%d" % (port, "T" if (address >> i) & 1 else "C", i)
            y = INPUT_TRACK[i]
            d.via(line_x(port, name), y0 + (H - y if mirrored else y))


def label_columns(d, y):
    for n in range(8):
        for name in COLUMN_X:
            d.label("m2", column_x(name, n), y, "%s%d" % (name, n))


def label_address_lines(d, y):
    for port in PORTS:
        for name in address_lines(port):
            d.label("m2", line_x(port, name), y, name)


def draw_row(path, address=None):
    """tl_row, bare (ADDRESS None) or with its address vias."""
    layout = db.Layout()
    layout.dbu = 0.001
    body = draw_body(layout)
    d = Drawing(layout, "tl_row" if address is None else "tl_row_%d" % address)
    d.place(body, 0, 0)
    if address is None:
        for k, port in enumerate(PORTS):
            for i, y in enumerate(INPUT_TRACK):
                d.label("m1", k * DEC_PITCH + LINE_FIRST + LINE_PITCH * (2 * i + 0.5), y,
                        "%s%d" % (port, i))
    else:
        address_vias(d, address)
    label_address_lines(d, H / 2)
    label_columns(d, H / 2)
    d.label("m1", 1.0, 0, "VSS")
    d.label("m1", 1.0, H, "VDD")
    write(layout, d.top, path)
    return WIDTH


STACK_ADDRESSES = (15, 0, 15, 0)


def draw_stack(path, addresses=STACK_ADDRESSES):
    """Rows mirrored in pairs, each with its address vias."""
    layout = db.Layout()
    layout.dbu = 0.001
    body = draw_body(layout)
    d = Drawing(layout, "tl_row_stack")
    for k, address in enumerate(addresses):
        mirrored = k % 2 == 1
        y0 = (k + 1) * H if mirrored else k * H
        d.place(body, 0, y0, mirror_y=mirrored)
        address_vias(d, address, y0=k * H, mirrored=mirrored)

    # Label the lines once and every rail piece
    label_address_lines(d, H / 2)
    label_columns(d, H / 2)
    for k in range(len(addresses) + 1):
        d.label("m1", 1.0, k * H, "VSS" if k % 2 == 0 else "VDD")
    write(layout, d.top, path)


def write(layout, top, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path, db.SaveLayoutOptions())


def main(argv):
    words = [a for a in argv if not a.startswith("--address=")]
    chosen = [int(a.split("=", 1)[1]) for a in argv if a.startswith("--address=")]
    if len(words) > 2 or len(chosen) > 1 or any(not 0 <= n < 16 for n in chosen):
        raise SystemExit("usage: tl_row.py [--address=0..15] [ROW.gds [STACK.gds]]")
    out = words[0] if words else "build/layout/tl_row.gds"
    address = chosen[0] if chosen else None

    # Draw the row, bare or with one word's vias, then the stack
    draw_row(out, address)
    print("tl_row.py: wrote %s (%s, %.2f x %.2f um between rail centres)" % (
        out, "bare" if address is None else "word %d" % address, WIDTH, H))
    if len(words) > 1:
        draw_stack(words[1])
        print("tl_row.py: wrote %s (words %s)" % (words[1], " ".join(map(str, STACK_ADDRESSES))))


if __name__ == "__main__":
    main(sys.argv[1:])
