"""tonlatch macro layout"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import floorplan as fp  # noqa: E402
import tl_addr  # noqa: E402
import tl_col  # noqa: E402
import tl_row as row  # noqa: E402

WORDS = 16
BITS = 8

# Power stripes, metal 4, two at each end of the array
STRIPE_WIDTH = 1.0
STRIPE_GAP = 0.4
STRIPE_CLEAR = 0.5    # from the blocks' edge; keeps the stack's metal 3 off the wordlines
STRIPE_NETS = ("VSS", "VDD")   # inner, outer


def rails():
    """(y, net) of every metal-1 rail: the rows' shared rails, then the periphery's."""
    found = [(k * row.H, "VSS" if k % 2 == 0 else "VDD") for k in range(WORDS + 1)]
    return found + [(y, net) for y, net in fp.RAILS if y < 0]


def stack(d, x, y):
    """Metal 1 to metal 4 at one rail, under its stripe."""
    d.square("via", x, y, 0.15)
    d.square("m2", x, y, 0.48)
    d.square("via2", x, y, 0.2)
    d.square("m3", x, y, 0.5)
    d.square("via3", x, y, 0.2)


def stripe_centres(left, right):
    """{net: [x, x]}: inner and outer stripe at each end."""
    inner = STRIPE_CLEAR + STRIPE_WIDTH / 2
    outer = inner + STRIPE_WIDTH + STRIPE_GAP
    centres = {net: [] for net in STRIPE_NETS}
    for net, offset in zip(STRIPE_NETS, (inner, outer)):
        centres[net] += [round(left - offset, 3), round(right + offset, 3)]
    return centres


def column_origin(n):
    """(x of the slice's own origin, mirrored): odd bits mirror in x, as the array's bits."""
    if n % 2:
        return row.bit_x(n) + row.BIT_PITCH, True
    return row.bit_x(n), False


def draw_macro(path, word_of_row=None):
    """The whole macro: rows, periphery, gaps, rails, stripes and pin labels."""
    word_of_row = list(range(WORDS)) if word_of_row is None else word_of_row
    layout = db.Layout()
    layout.dbu = 0.001
    body = row.draw_body(layout)
    column = tl_col.draw_col(layout)
    address = tl_addr.draw_addr(layout)
    d = row.Drawing(layout, "tonlatch")

    # Place the rows, mirrored in pairs, each with its word's vias
    for k in range(WORDS):
        mirrored = k % 2 == 1
        d.place(body, 0, (k + 1) * row.H if mirrored else k * row.H, mirror_y=mirrored)
        row.address_vias(d, word_of_row[k], y0=k * row.H, mirrored=mirrored)

    # Place the address block and the column slices
    d.place(address, 0, 0)
    for n in range(BITS):
        x, mirrored = column_origin(n)
        d.place(column, x, 0, mirror_x=mirrored)

    # Carry the periphery's bands and buses across the read gaps
    for n in range(0, BITS, 2):
        x0, x1 = row.bit_x(n) + row.BIT_PITCH, row.bit_x(n + 1)
        for layer, y0, y1 in fp.bands():
            d.box(layer, x0, y0, x1, y1)
        for y in fp.BUS.values():
            d.box("m3", x0, y - fp.BUS_WIDTH / 2, x1, y + fp.BUS_WIDTH / 2)

    # Close the periphery's wells and implants past its ends, as the rows' ends
    left = min(0.0, address.dbbox().left)
    right = row.WIDTH
    for layer, y0, y1 in fp.bands():
        past = {"nwell": 0.18, "nsdm": 0.125, "psdm": 0.125}.get(layer)
        if past:
            d.box(layer, left - past, y0, left, y1)
            d.box(layer, right, y0, right + past, y1)

    # Join every rail to the stripes at both ends
    centres = stripe_centres(left, right)
    reach = STRIPE_CLEAR + 2 * STRIPE_WIDTH + STRIPE_GAP
    top = WORDS * row.H + 0.27
    for y, net in rails():
        d.box("m1", left - reach, y - fp.M1_HALF, right + reach, y + fp.M1_HALF)
        for x in centres[net]:
            stack(d, x, y)
    for net, xs in centres.items():
        for x in xs:
            d.box("m4", x - STRIPE_WIDTH / 2, fp.BOTTOM, x + STRIPE_WIDTH / 2, top)
            d.label("m4", x, top - 1.0, net)

    # Label the signal pins on the bottom edge
    for name, (layer, x, y) in tl_addr.PINS.items():
        d.label(layer, x, y, name)
    for n in range(BITS):
        x0, mirrored = column_origin(n)
        for name, (layer, x, y) in tl_col.PINS.items():
            d.label(layer, x0 - x if mirrored else x0 + x, y, "%s%d" % (name, n))

    # Put the lower-left corner on the origin, as the LEF abstract has it
    box = d.top.bbox()
    d.top.transform(db.Trans(-box.left, -box.bottom))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path, db.SaveLayoutOptions())
    return d.top.dbbox(), box.left * layout.dbu, box.bottom * layout.dbu


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: tonlatch.py MACRO.gds")
    box, left, bottom = draw_macro(argv[0])
    print("tonlatch.py: wrote %s (%.2f x %.2f um, %.0f um2, %.1f um2 a bit; the array's corner at %.2f, %.2f)" % (
        argv[0], box.width(), box.height(), box.width() * box.height(),
        box.width() * box.height() / (WORDS * BITS), -left, -bottom))


if __name__ == "__main__":
    main(sys.argv[1:])
