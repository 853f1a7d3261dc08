"""tonlatch floorplan"""
# Macro coordinates in um: x as the word row (its decoder end at x = 0), y = 0 on the
# array's bottom rail (VSS). Sixteen rows of tl_row go up from there; the periphery
# goes down: four rows of PERIPHERY_ROW, their rails centred on their edges.

PERIPHERY_ROW = 4.5
PERIPHERY_ROWS = 4
RAILS = [(0.0, "VSS"), (-4.5, "VDD"), (-9.0, "VSS"), (-13.5, "VDD"), (-18.0, "VSS")]
BOTTOM = -18.44       # the macro's bottom edge, where the signal pins end

# Latch clocks and clamp enables, metal 3 along the whole periphery
BUS = {"CKL": -0.85, "ENBA": -1.55, "CKLB": -2.25, "ENBB": -2.95}
BUS_WIDTH = 0.40

# Edge profile of a periphery row, in its distance d from its VSS rail (VDD at
# PERIPHERY_ROW). Every periphery block draws these bands across its whole width, so
# that blocks abut, and the macro carries them across the read gaps.
TAP_HALF = 0.145
LI_HALF = 0.085
M1_HALF = 0.165
SDM_RAIL = 0.44       # psdm around VSS, nsdm around VDD
SDM_MID = 2.10        # nsdm below, psdm above
WELL_EDGE = 2.18      # nwell from here to the VDD rail and past it, hvtp from here
HVTP_RAIL = 0.28      # hvtp stops this short of the VDD rail: 0.18 past p diffusion (hvtp.3)
N_BAND = (0.74, 1.80)  # n diffusion allowed
P_BAND = (2.40, 3.76)  # p diffusion allowed
EDGE_KEEP = 0.20      # other shapes stay this far inside a block's left and right edges
WELL_KEEP = 0.65      # and any nwell outside the profile this far
TOP_KEEP = -0.30      # above this y only the rail, the bands and the lines that go up


def periphery_rows():
    """(y of the VSS rail, y of the VDD rail) for each periphery row, top first."""
    rows = []
    for k in range(PERIPHERY_ROWS):
        top, bottom = RAILS[k], RAILS[k + 1]
        vss, vdd = (top[0], bottom[0]) if top[1] == "VSS" else (bottom[0], top[0])
        rows.append((vss, vdd))
    return rows


def bands():
    """(layer, y0, y1) of the edge profile over the whole periphery."""
    shapes = []
    for y, net in RAILS:
        shapes += [("tap", y - TAP_HALF, y + TAP_HALF), ("li", y - LI_HALF, y + LI_HALF),
                   ("m1", y - M1_HALF, y + M1_HALF)]
    for vss, vdd in periphery_rows():
        s = 1 if vdd > vss else -1
        d = lambda v: vss + s * v
        shapes += [("psdm", d(-SDM_RAIL), d(SDM_RAIL)), ("nsdm", d(SDM_RAIL), d(SDM_MID)),
                   ("psdm", d(SDM_MID), d(PERIPHERY_ROW - SDM_RAIL)),
                   ("nsdm", d(PERIPHERY_ROW - SDM_RAIL), d(PERIPHERY_ROW + SDM_RAIL)),
                   ("nwell", d(WELL_EDGE), d(2 * PERIPHERY_ROW - WELL_EDGE)),
                   ("hvtp", d(WELL_EDGE), d(PERIPHERY_ROW - HVTP_RAIL))]
    # The top row's psdm meets the array's; the bottom rail's ends at the macro's edge
    return [(layer, round(min(a, b), 3), round(max(a, b), 3)) for layer, a, b in shapes]
