"""tonlatch pictures"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import floorplan as fp  # noqa: E402
import tl_row  # noqa: E402
from plot_row import LAYERS, view  # noqa: E402

# The power stripes over the row's layers
MACRO_LAYERS = LAYERS + [((71, 20), 0x8844cc, "met4"), ((70, 44), 0x000000, "via3")]


def slice_origin(layout, top):
    """Where bit 0's column slice sits: the unmirrored tl_col placed furthest left."""
    column = layout.cell("tl_col")
    places = [i.dtrans for i in top.each_inst() if i.cell_index == column.cell_index()
              and not i.dtrans.is_mirror()]
    if not places:
        raise SystemExit("plot_macro: no tl_col in the macro")
    return min(places, key=lambda t: t.disp.x).disp


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tonlatch.gds"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc"
    if not os.path.exists(gds):
        raise SystemExit("plot_macro: %s is missing (make layout)" % gds)

    # Draw the whole macro
    v = view(gds, MACRO_LAYERS)
    cellview = v.active_cellview()
    box = cellview.cell.dbbox()
    whole = os.path.join(out, "tonlatch.png")
    v.zoom_box(box)
    v.save_image(whole, 480, int(480 * box.height() / box.width()) + 20)

    # Draw bits 0 and 1's slices with the read gap between them and the array's first row
    at = slice_origin(cellview.layout(), cellview.cell)
    x1 = at.x + tl_row.bit_x(1) - tl_row.bit_x(0) + tl_row.BIT_PITCH
    detail = db.DBox(at.x - 0.3, at.y + fp.BOTTOM, x1 + 0.3, at.y + tl_row.H)
    columns = os.path.join(out, "tl_col.png")
    v.zoom_box(detail)
    v.save_image(columns, int(45 * detail.width()), int(45 * detail.height()) + 20)
    print("plot_macro: wrote %s and %s" % (whole, columns))


if __name__ == "__main__":
    main()
