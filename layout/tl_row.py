"""tl_row layout"""
import os
import sys

import klayout.db as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "lvtn": (125, 44),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}

# Row section (y)
H = 4.10                      # row height, rail centre to rail centre
PTAP = (0.0, 0.245)           # VSS tap, shared with the mirrored row below
NTAP = (3.855, 4.10)          # VDD tap, shared with the mirrored row above
LOW_CON = 0.565               # poly contacts under the n devices
N_BIT = (0.84, 1.68)          # bit cell nMOS, W = 0.84
GAP_CON = 1.955               # poly contacts between the bands
P_BIT = (2.84, 3.26)          # bit cell pMOS, W = 0.42
P_BIT_WIDE = (2.42, 3.26)     # W = 0.84, at least 0.74 above every lvt gate
TOP_CON = 3.58                # poly contacts over the p devices
N_DEC = (0.825, 1.825)        # decoder NAND stack, W = 1.0
N_DRV = (0.825, 1.575)        # decoder driver fingers, W = 0.75
DEC_CON = 2.10                # decoder input contacts
P_DRV = (2.51, 3.26)          # decoder driver fingers, W = 0.75
NWELL_BOTTOM = 2.20
SDM_SPLIT = (0.50, 2.05, 3.70)  # psdm | nsdm | psdm | nsdm boundaries
TRACK = {"WWLB": 0.565, "RWLA": 1.195, "RWLB": 1.825, "WWL": 3.565}  # metal 3

# Column plan (x)
BIT_PITCH = 5.16
DEC_PITCH = 4.55
WWLB_WIDTH = 1.0
GATE = 0.15                   # L


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {k: self.layout.layer(*v) for k, v in LAYER.items()}
        self.label_index = {k: self.layout.layer(*v) for k, v in LABEL.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.Box(round(min(x0, x1) * 1000), round(min(y0, y1) * 1000),
                   round(max(x0, x1) * 1000), round(max(y0, y1) * 1000)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.top.shapes(self.label_index[layer]).insert(
            db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))

    # Contact a diffusion band with a column of licons under li
    def diff_contact(self, x, band, count=None):
        y0, y1 = band
        fit = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34) + 1)
        span = 0.17 + 0.34 * ((count or fit) - 1)
        first = (y0 + y1 - span) / 2 + 0.085 if count is None else y0 + 0.145
        count = count or fit
        ys = [first + 0.34 * i for i in range(count)]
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
            self.box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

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


def rails(d, x0, x1):
    """Taps, li and metal 1 rails, implants and well along [x0, x1]."""
    d.box("tap", x0, PTAP[0], x1, PTAP[1])
    d.box("tap", x0, NTAP[0], x1, NTAP[1])
    d.box("li", x0, 0.06, x1, 0.23)
    d.box("li", x0, 3.87, x1, 4.04)
    d.box("m1", x0, 0.0, x1, 0.26)
    d.box("m1", x0, 3.84, x1, H)
    x = x0 + 0.25
    while x < x1 - 0.2:
        for y in (0.145, 3.955):
            d.square("licon", x, y, 0.17)
            d.square("mcon", x, y, 0.17)
        x += 0.5
    low, mid, high = SDM_SPLIT
    d.box("psdm", x0 - 0.125, -0.125, x1 + 0.125, low)
    d.box("nsdm", x0 - 0.125, low, x1 + 0.125, mid)
    d.box("psdm", x0 - 0.125, mid, x1 + 0.125, high)
    d.box("nsdm", x0 - 0.125, high, x1 + 0.125, H + 0.125)
    d.box("nwell", x0 - 0.18, NWELL_BOTTOM, x1 + 0.18, H + 0.18)
    d.box("hvtp", x0 - 0.125, NWELL_BOTTOM, x1 + 0.125, high)


def vss_stub(d, x, ys):
    d.box("li", x - 0.085, 0.06, x + 0.085, ys[-1] + 0.165)


def vdd_stub(d, x, ys):
    d.box("li", x - 0.085, ys[0] - 0.165, x + 0.085, 4.04)


def bit(d, x0, n):
    """Bit cell n at x0: 11 devices, nets as cells/tl_bit.spice."""
    X = lambda v: x0 + v
    c1, c2, c3, c7, c8, c4, c5, c6 = (X(v) for v in (0.36, 0.93, 1.38, 1.95, 2.40, 2.97, 3.54, 4.53))
    nlo, nhi = N_BIT
    narrow = (nlo, nlo + 0.42)
    # Draw the n diffusion: WBL | MNW | S | MNF | F | MN2 | VSS | MN1a | SB | MN1b | VSS | MN3 | R | MRA | RBLA
    d.box("diff", X(0), nlo, X(0.78), nhi)
    d.box("diff", X(0.78), nlo, X(1.53), narrow[1])
    d.box("diff", X(1.53), nlo, X(3.90), nhi)
    # Draw R | MRB | RBLB
    d.box("diff", X(4.17), nlo, X(4.89), nhi)
    # Draw the p diffusion: S | MPF | F | MP2 | VDD | MP1 | SB, then VDD | MP3 | R
    d.box("diff", X(0), P_BIT[0], X(2.32), P_BIT[1])
    d.box("diff", X(2.61), P_BIT_WIDE[0], X(3.33), P_BIT_WIDE[1])
    # Mark lvt over both passes, I1's pull-down and the read passes
    for a, b in ((0.17, 0.55), (1.76, 2.59), (3.35, 4.72)):
        d.box("lvtn", X(a), 0.70, X(b), 1.82)

    for y in (LOW_CON, GAP_CON, TOP_CON):
        d.box("npc", X(0), y - 0.185, X(BIT_PITCH), y + 0.185)

    # Draw the gates
    end_n = nlo - 0.13
    d.gate(c1, end_n, 3.70)                      # WWL: MNW, MPF
    d.gate(c2, 0.40, narrow[1] + 0.13)           # WWLB: MNF
    d.gate(c3, end_n, 3.70)                      # SB: MN2, MP2
    d.gate(c7, end_n, P_BIT[1] + 0.13)           # S: MN1a, MP1
    d.gate(c8, end_n, 2.12)                      # S: MN1b
    d.gate(c4, end_n, 3.70)                      # SB: MN3, MP3
    d.gate(c5, 0.40, nhi + 0.13)                 # RWLA: MRA
    d.gate(c6, 0.40, nhi + 0.13)                 # RWLB: MRB
    d.box("poly", c7 - GATE / 2, 1.79, c8 + GATE / 2, 2.12)   # S bar

    # Contact the n diffusion
    wbl = d.diff_contact(X(0.145), N_BIT)
    s_n = d.diff_contact(X(0.645), N_BIT)
    f_n = d.diff_contact(X(1.155), narrow)
    vss1 = d.diff_contact(X(1.665), N_BIT)
    sb_n = d.diff_contact(X(2.175), N_BIT)
    vss2 = d.diff_contact(X(2.685), N_BIT)
    r_n = d.diff_contact(X(3.255), N_BIT)
    rbla = d.diff_contact(X(3.755), N_BIT)
    r_n2 = d.diff_contact(X(4.315), N_BIT)
    rblb = d.diff_contact(X(4.745), N_BIT)
    # Contact the p diffusion
    s_p = d.diff_contact(X(0.145), P_BIT)
    f_p = d.diff_contact(X(1.155), P_BIT)
    vdd1 = d.diff_contact(X(1.665), P_BIT)
    sb_p = d.diff_contact(X(2.175), P_BIT)
    vdd2 = d.diff_contact(X(2.755), P_BIT_WIDE)
    r_p = d.diff_contact(X(3.185), P_BIT_WIDE)

    # Tie to the rails
    vss_stub(d, X(1.665), vss1)
    vss_stub(d, X(2.685), vss2)
    vdd_stub(d, X(1.665), vdd1)
    vdd_stub(d, X(2.755), vdd2)

    # Join S in li along the gap to the bar contact
    d.poly_contact(X(2.175), GAP_CON, li_along="x")
    d.box("li", X(0.06), GAP_CON - 0.085, X(2.34), GAP_CON + 0.085)
    d.box("li", X(0.06), GAP_CON - 0.085, X(0.23), s_p[-1] + 0.165)
    d.box("li", X(0.56), s_n[0] - 0.165, X(0.73), GAP_CON + 0.085)
    # Join R in li along the gap to both read passes and I3
    d.box("li", X(3.10), GAP_CON - 0.085, X(4.40), GAP_CON + 0.085)
    d.box("li", X(3.10), GAP_CON - 0.085, X(3.27), r_p[-1] + 0.165)
    d.box("li", X(3.17), r_n[0] - 0.165, X(3.34), GAP_CON + 0.085)
    d.box("li", X(4.23), r_n2[0] - 0.165, X(4.40), GAP_CON + 0.085)
    # Join F in metal 1
    d.mcon(X(1.155), f_n[0], m1=False)
    d.mcon(X(1.155), f_p[-1], m1=False)
    d.box("m1", X(1.04), f_n[0] - 0.145, X(1.27), f_p[-1] + 0.145)
    # Join SB in metal 1 to both gate contacts along the top
    d.poly_contact(X(1.10), TOP_CON, li_along="x")
    d.box("poly", c3 - GATE / 2, TOP_CON - 0.165, X(1.235), TOP_CON + 0.165)
    d.poly_contact(X(3.30), TOP_CON, li_along="x")
    d.box("poly", c4 - GATE / 2, TOP_CON - 0.165, X(3.435), TOP_CON + 0.165)
    d.mcon(X(2.175), sb_n[0], m1=False)
    d.mcon(X(2.175), sb_p[-1], m1=False)
    d.mcon(X(1.10), TOP_CON, m1=False)
    d.mcon(X(3.30), TOP_CON, m1=False)
    d.box("m1", X(2.06), sb_n[0] - 0.145, X(2.29), TOP_CON + 0.115)
    d.box("m1", X(0.955), TOP_CON - 0.115, X(3.445), TOP_CON + 0.115)

    # Take WWL from c1's top contact to its track
    d.poly_contact(X(0.60), TOP_CON, li_along="x")
    d.box("poly", c1 - GATE / 2, TOP_CON - 0.165, X(0.735), TOP_CON + 0.165)
    d.up_to_m3(X(0.60), TOP_CON, TRACK["WWL"], via_y=3.57)
    # WWLB, RWLA, RWLB: contacts under the n devices
    d.poly_contact(c2, LOW_CON, li_along="x")
    d.up_to_m3(c2, LOW_CON, TRACK["WWLB"])
    d.poly_contact(c5, LOW_CON, li_along="x")
    d.box("li", X(3.115), LOW_CON - 0.085, c5, LOW_CON + 0.085)
    d.up_to_m3(X(3.20), LOW_CON, TRACK["RWLA"])
    d.poly_contact(c6, LOW_CON, li_along="x")
    d.box("li", X(4.115), LOW_CON - 0.085, c6, LOW_CON + 0.085)
    d.up_to_m3(X(4.20), LOW_CON, TRACK["RWLB"])

    # bit lines, metal 2 through the row
    for x, ys, name in ((0.145, wbl, "WBL"), (3.755, rbla, "RBLA"), (4.745, rblb, "RBLB")):
        d.up_to_m2(X(x), ys[0])
        d.box("m2", X(x) - 0.13, 0, X(x) + 0.13, H)
        d.label("m2", X(x), H / 2, "%s%s" % (name, n))


def decoder(d, x0, pins, track):
    """tl_dec at x0: NAND4 of pins (A at the top of the stack) and its driver."""
    X = lambda v: x0 + v
    g = [X(0.36 + 0.5 * i) for i in range(8)]
    # Draw the n diffusion: N | A | B | C | D | VSS | driver | WL | driver | VSS
    d.box("diff", X(0), N_DEC[0], X(2.20), N_DEC[1])
    d.box("diff", X(2.20), N_DRV[0], X(3.255), N_DRV[1])
    # Draw the p diffusion: VDD | A | N | B | VDD | C | N | D | VDD | 4 driver fingers
    d.box("diff", X(0), P_BIT_WIDE[0], X(2.20), P_BIT_WIDE[1])
    d.box("diff", X(2.20), P_DRV[0], X(4.255), P_DRV[1])
    # Draw the gates and the driver's gate bar
    for i in range(6):
        d.gate(g[i], N_DEC[0] - 0.13, P_BIT_WIDE[1] + 0.13)
    for i in (6, 7):
        d.gate(g[i], DEC_CON - 0.165, P_BIT_WIDE[1] + 0.13)
    d.box("poly", g[4] - GATE / 2, DEC_CON - 0.165, X(4.335), DEC_CON + 0.165)   # driver gate bar
    d.box("npc", X(0), DEC_CON - 0.185, X(DEC_PITCH), DEC_CON + 0.185)

    # Contact the diffusion
    n_n = d.diff_contact(X(0.145), N_DEC, count=2)
    vss1 = d.diff_contact(X(2.11), N_DEC, count=2)
    wl_n = d.diff_contact(X(2.61), N_DRV)
    vss2 = d.diff_contact(X(3.11), N_DRV)
    n_p = [d.diff_contact(X(x), P_BIT_WIDE) for x in (0.61, 1.61)]
    for x in (0.145, 1.11):
        vdd_stub(d, X(x), d.diff_contact(X(x), P_BIT_WIDE))
    for x in (2.11, 3.11, 4.11):
        vdd_stub(d, X(x), d.diff_contact(X(x), P_DRV))
    wl_p = [d.diff_contact(X(x), P_DRV) for x in (2.61, 3.61)]
    # Tie VSS in metal 1, so N can pass under the stack in li
    for x, ys in ((2.11, vss1), (3.11, vss2)):
        d.mcon(X(x), ys[0], m1=False)
        d.box("m1", X(x) - 0.115, 0.0, X(x) + 0.115, ys[0] + 0.145)
    # Pin the inputs in metal 1 between the bands
    for i, pin in enumerate(pins):
        d.poly_contact(g[i], DEC_CON, li_along="y")
        d.mcon(g[i], DEC_CON)
        d.label("m1", g[i], DEC_CON, pin)
    # Route N in li under the stack and in metal 1 over the p contacts
    d.box("li", X(0.06), 0.45, X(0.23), n_n[0])
    d.box("li", X(0.06), 0.45, X(4.285), 0.62)
    d.box("li", X(4.115), 0.45, X(4.285), DEC_CON)
    d.poly_contact(X(4.20), DEC_CON, li_along="y")
    d.mcon(X(4.20), DEC_CON, m1=False)
    for ys, x in zip(n_p, (0.61, 1.61)):
        d.mcon(X(x), ys[-1], m1=False)
    top = n_p[0][-1]
    d.box("m1", X(0.465), top - 0.115, X(4.345), top + 0.115)
    d.box("m1", X(4.055), DEC_CON - 0.145, X(4.345), top + 0.115)
    # Route WL through the gap to its metal 3 track
    d.box("li", X(2.525), wl_n[0] - 0.165, X(2.695), wl_p[0][-1] + 0.165)
    d.box("li", X(2.525), DEC_CON - 0.085, X(3.695), DEC_CON + 0.085)
    d.box("li", X(3.525), DEC_CON - 0.085, X(3.695), wl_p[1][-1] + 0.165)
    d.up_to_m3(X(3.10), DEC_CON, track)
    return X(3.10)


def wwlb_driver(d, x0):
    """tl_wwlb at x0: WWLB = !WWL, input from the WWL track."""
    X = lambda v: x0 + v
    gx = X(0.36)

    # Draw the inverter
    d.box("diff", X(0), N_BIT[0], X(0.72), N_BIT[1])
    d.box("diff", X(0), P_BIT_WIDE[0], X(0.72), P_BIT_WIDE[1])
    d.gate(gx, N_BIT[0] - 0.13, TOP_CON + 0.165)
    d.box("poly", gx - GATE / 2, TOP_CON - 0.165, X(0.71), TOP_CON + 0.165)
    d.box("npc", X(0), TOP_CON - 0.185, X(WWLB_WIDTH), TOP_CON + 0.185)
    vss_stub(d, X(0.145), d.diff_contact(X(0.145), N_BIT))
    vdd_stub(d, X(0.145), d.diff_contact(X(0.145), P_BIT_WIDE))

    # Take WWL in and WWLB out on their tracks
    out_n = d.diff_contact(X(0.575), N_BIT)
    out_p = d.diff_contact(X(0.575), P_BIT_WIDE)
    d.box("li", X(0.49), LOW_CON - 0.085, X(0.66), out_p[-1] + 0.165)
    d.poly_contact(X(0.575), TOP_CON, li_along="x")
    d.up_to_m3(X(0.575), TOP_CON, TRACK["WWL"], via_y=3.57)
    d.box("li", X(0.41), LOW_CON - 0.085, X(0.74), LOW_CON + 0.085)
    d.up_to_m3(X(0.575), LOW_CON, TRACK["WWLB"])
    return X(0.575)


def draw_row(path):
    d = Drawing("tl_row")
    first_bit = 3 * DEC_PITCH + WWLB_WIDTH
    width = first_bit + 8 * BIT_PITCH

    # Draw the rails, decoders, WWLB driver and bits
    rails(d, 0, width)
    start = {}
    for k, (pins, line) in enumerate(((["W0", "W1", "W2", "W3"], "WWL"),
                                      (["A0", "A1", "A2", "A3"], "RWLA"),
                                      (["B0", "B1", "B2", "B3"], "RWLB"))):
        start[line] = decoder(d, k * DEC_PITCH, pins, TRACK[line])
    start["WWLB"] = wwlb_driver(d, 3 * DEC_PITCH)
    for n in range(8):
        bit(d, first_bit + n * BIT_PITCH, n)

    # Run the wordlines in metal 3 and label the rails
    for line, x in start.items():
        d.box("m3", x - 0.165, TRACK[line] - 0.165, width, TRACK[line] + 0.165)
    d.label("m1", 1.0, 0.13, "VSS")
    d.label("m1", 1.0, 3.97, "VDD")
    write(d, path)
    return width


def write(drawing, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    drawing.layout.write(path)


def draw_bit_alone(path):
    d = Drawing("tl_bit")
    rails(d, 0, BIT_PITCH)
    bit(d, 0, "")
    for name, y in TRACK.items():
        d.box("m3", 0, y - 0.165, BIT_PITCH, y + 0.165)
        d.label("m3", BIT_PITCH / 2, y, name)
    d.label("m1", BIT_PITCH / 2, 0.13, "VSS")
    d.label("m1", BIT_PITCH / 2, 3.97, "VDD")
    write(d, path)


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--cell")]
    cell = "tl_row"
    for a in sys.argv[1:]:
        if a.startswith("--cell="):
            cell = a.split("=", 1)[1]
    out = args[0] if args else "build/layout/%s.gds" % cell
    if cell == "tl_bit":
        draw_bit_alone(out)
    else:
        draw_row(out)
    print("tl_row.py: wrote %s" % out)
