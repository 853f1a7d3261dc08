"""Front-end check cases"""
# One small cell a case, drawn for tests/test_front_end.py: an lvt nMOS and an hvt pMOS
# beside it, each implant as the case draws it.
# usage: draw.py CASE OUT.gds
import sys

import klayout.db as db

LAYER = {"diff": (65, 20), "poly": (66, 20), "psdm": (94, 20), "nsdm": (93, 44),
         "hvtp": (78, 44), "lvtn": (125, 44)}


def draw(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fe_" + case)

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*LAYER[layer])).insert(
            db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))

    # nMOS: 0.42 um wide, L 0.15, source and drain 0.30 each side
    box("diff", 0.0, 0.0, 0.75, 0.42)
    box("poly", 0.30, -0.13, 0.45, 0.63)
    box("nsdm", -0.125, -0.125, 0.875, 0.545)
    # pMOS: the same, 1.5 um to the right
    box("diff", 2.0, 0.0, 2.75, 0.42)
    box("poly", 2.30, -0.13, 2.45, 0.55)
    box("psdm", 1.875, -0.125, 2.875, 0.545)

    lvtn = {"lvtn_short": 0.14}.get(case, 0.18)
    if case == "straddle":
        box("lvtn", 0.12, -0.18, 0.375, 0.60)
    elif case == "lvtn_near_gate":
        box("lvtn", -0.80, -0.18, 0.20, 0.60)           # 0.10 short of the gate, which it does not mark
    else:
        width = 0.50 if case == "notch" else 0.42
        box("lvtn", 0.30 - lvtn, -lvtn, 0.45 + lvtn, width + lvtn)
    hvtp_right = {"hvtp_short": 0.15}.get(case, 0.18)
    if case == "lvtn_near_hvtp":
        box("hvtp", 0.93, -0.18, 2.45 + 0.18, 0.60)      # 0.30 from the lvtn
    elif case == "hvtp_near_gate":
        box("hvtp", 2.55, -0.18, 3.2, 0.60)             # 0.10 past the gate, which it does not mark
    else:
        box("hvtp", 2.30 - 0.18, -0.18, 2.45 + hvtp_right, 0.60)
    if case == "notch":
        # A wider band under the nMOS gate that narrows 0.16 past it
        box("diff", 0.0, 0.42, 0.61, 0.50)
    if case == "no_gate":
        layout.clear_layer(layout.layer(*LAYER["poly"]))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: draw.py CASE OUT.gds")
    draw(sys.argv[1], sys.argv[2])
