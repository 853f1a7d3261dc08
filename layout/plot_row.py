"""tl_row picture"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tl_row  # noqa: E402

# Layers drawn, bottom first
LAYERS = [
    ((64, 20), 0xd8d8d8, "nwell"),
    ((65, 20), 0x33aa33, "diff"),
    ((65, 44), 0x228822, "tap"),
    ((125, 44), 0xaaaa00, "lvtn"),
    ((66, 20), 0xdd2222, "poly"),
    ((67, 20), 0x6f5fd0, "li1"),
    ((68, 20), 0x2277ff, "met1"),
    ((69, 20), 0xee8800, "met2"),
    ((70, 20), 0x00aaaa, "met3"),
    ((66, 44), 0x000000, "licon"),
    ((68, 44), 0x000000, "via"),
    ((69, 44), 0x000000, "via2"),
]


def view(gds, layers=LAYERS):
    v = lay.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "false")
    v.load_layout(gds, False)
    v.clear_layers()
    for (layer, datatype), colour, name in layers:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % (layer, datatype)
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if name in ("nwell", "met4") else 5
        node.transparent = True
        v.insert_layer(v.end_layers(), node)
    v.max_hier()
    return v


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tl_row.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/tl_row.png"
    if not os.path.exists(gds):
        raise SystemExit("plot_row: %s is missing (make layout)" % gds)

    # Draw the whole row, then the WWLB driver with a mirrored pair of bits, then the decoders
    v = view(gds)
    box = v.active_cellview().cell.dbbox()
    whole, detail, decoders = png.replace(".png", "_whole.png"), png, png.replace(".png", "_decoders.png")
    v.zoom_box(box)
    v.save_image(whole, 1600, int(1600 * box.height() / box.width()) + 20)
    for name, x0, x1 in ((detail, tl_row.FIRST_BIT - tl_row.WWLB_WIDTH - 0.2,
                          tl_row.bit_x(2) + 0.2),
                         (decoders, box.left, 3 * tl_row.DEC_PITCH)):
        v.zoom_box(db.DBox(x0, box.bottom, x1, box.top))
        v.save_image(name, int(100 * (x1 - x0)), int(100 * box.height()) + 20)
    print("plot_row: wrote %s, %s and %s" % (whole, detail, decoders))


if __name__ == "__main__":
    main()
