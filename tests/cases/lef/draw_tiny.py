"""LEF writer case drawing"""
import sys

import klayout.db as db


def draw(path, stray_label=False, shift=0):
    """A 4 x 4 um block: pins A and Y on metal 2, VDD and VSS on metal 4, a metal-1 wire."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    box = lambda layer, x0, y0, x1, y1: top.shapes(layout.layer(*layer)).insert(
        db.Box(x0 + shift, y0 + shift, x1 + shift, y1 + shift))
    label = lambda layer, x, y, text: top.shapes(layout.layer(*layer)).insert(
        db.Text(text, db.Trans(x + shift, y + shift)))
    box((68, 20), 0, 1500, 4000, 1830)            # a metal-1 wire across
    box((69, 20), 500, 0, 800, 3000)              # pin A, up into the block
    box((69, 20), 2500, 0, 2800, 600)             # pin Y
    box((69, 20), 1500, 2000, 1800, 4000)         # an inner metal-2 wire
    box((71, 20), 0, 0, 400, 4000)                # VSS stripe
    box((71, 20), 3600, 0, 4000, 4000)            # VDD stripe
    label((69, 5), 650, 100, "A")
    label((69, 5), 2650, 100, "Y")
    label((71, 5), 200, 2000, "VSS")
    label((71, 5), 3800, 2000, "VDD")
    if stray_label:
        label((69, 5), 3300, 100, "A")            # over no metal 2
    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1], stray_label="--stray" in sys.argv, shift=500 if "--shifted" in sys.argv else 0)
