"""Front-end rule check"""
# The kit's front-end rules on gates and their Vt implants, which the sign-off DRC here
# passed broken, checked flat on each drawn cell with klayout.db. Values and forms as
# the kit's periphery rules: diffusion past a gate, hvtp and lvtn around the gates they
# mark, and the space kept from the gates and implants they do not.
#
# usage: front_end.py CELL.gds [CELL.gds ...]
# Prints one line a cell and rule, then FRONT-END PASS or FRONT-END FAIL; exit 1 on a
# rule break, 2 when a file can't be checked.
import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "psdm": (94, 20), "hvtp": (78, 44),
          "lvtn": (125, 44)}
SHOWN = 3             # locations printed a rule


def um(value):
    return round(value * 1000)


def apart(pairs):
    """The edge pairs whose edges lie apart: a gate's side on the diffusion's edge is none."""
    kept = db.EdgePairs()
    for pair in pairs.each():
        if pair.distance() > 0:
            kept.insert(pair)
    return kept


def rules(layer):
    """{name: (about, edge pairs or polygons)} for one cell's merged layers."""
    diff, poly, psdm, hvtp, lvtn = (layer[k] for k in ("diff", "poly", "psdm", "hvtp", "lvtn"))
    gate = diff & poly
    pgate = gate & psdm
    found = {}

    # poly.7: source and drain reach 0.25 past the gate, measured along it
    pairs = diff.enclosing_check(gate, um(0.25), False, db.Metrics.Projection)
    found["poly.7"] = ("diffusion past a gate, 0.25 um", apart(pairs))

    # hvtp.3, hvtp.4: hvtp around each pMOS gate it marks, clear of the others
    found["hvtp.3"] = ("hvtp around a pMOS gate, 0.18 um",
                       hvtp.enclosing_check(pgate, um(0.18), False, db.Metrics.Euclidian))
    found["hvtp.3 straddle"] = ("a pMOS gate partly under hvtp",
                                pgate.interacting(hvtp) - pgate.inside(hvtp))
    found["hvtp.4"] = ("hvtp to a pMOS gate it does not mark, 0.18 um",
                       hvtp.separation_check(pgate, um(0.18), False, db.Metrics.Euclidian))

    # lvtn.3a, lvtn.4b, lvtn.9: lvtn around each gate it marks, clear of the others and of hvtp
    found["lvtn.3a"] = ("lvtn to a gate it does not mark, 0.18 um",
                        lvtn.separation_check(gate, um(0.18), False, db.Metrics.Euclidian))
    found["lvtn.4b"] = ("lvtn around a gate, 0.18 um",
                        lvtn.enclosing_check(gate, um(0.18), False, db.Metrics.Euclidian))
    found["lvtn.4b straddle"] = ("a gate partly under lvtn",
                                 gate.interacting(lvtn) - gate.inside(lvtn))
    found["lvtn.9"] = ("lvtn to hvtp, 0.38 um",
                       lvtn.separation_check(hvtp, um(0.38), False, db.Metrics.Euclidian))
    return found, gate, pgate


def locations(shapes, dbu):
    points = []
    for item in shapes.each():
        centre = item.bbox().center()
        points.append("(%g, %g)" % (round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
    return points


def check(path):
    """Lines for one GDS, and its rule breaks; raises ValueError where it can't check."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError("%s: can't read: %s" % (path, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s: %d top cells, one expected" % (path, len(tops)))
    top = tops[0]
    layer = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        layer[name] = region.merged()
    found, gate, pgate = rules(layer)
    if gate.is_empty():
        raise ValueError("%s: no gate in cell %s" % (path, top.name))

    lines, breaks = [], 0
    for name, (about, shapes) in found.items():
        count = shapes.count()
        breaks += count
        where = locations(shapes, layout.dbu)
        shown = " at " + ", ".join(where[:SHOWN]) if where else ""
        more = " and %d more" % (count - SHOWN) if count > SHOWN else ""
        lines.append("%s %s: %d of '%s'%s%s" % (top.name, name, count, about, shown, more))
    lines.append("%s: %d gates, %d of them pMOS, %d rule breaks" % (
        top.name, gate.count(), pgate.count(), breaks))
    return lines, breaks


def main(argv):
    if not argv:
        print("usage: front_end.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    total = 0
    for path in argv:
        try:
            lines, breaks = check(path)
        except ValueError as error:
            print("front_end: %s" % error)
            print("FRONT-END FAIL: not checked")
            return 2
        print("\n".join(lines))
        total += breaks
    print("FRONT-END PASS" if total == 0 else "FRONT-END FAIL: %d rule breaks" % total)
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
