"""LEF abstract of a drawn block"""
import argparse
import glob
import os
import re
import sys

import klayout.db as db

# Metal and label layers, GDS layer/datatype as the kit's map
METALS = [("li1", (67, 20), (67, 5)), ("met1", (68, 20), (68, 5)), ("met2", (69, 20), (69, 5)),
          ("met3", (70, 20), (70, 5)), ("met4", (71, 20), (71, 5))]
OBSTRUCTED = ("li1", "met1", "met2", "met3")
ACCESS = 0.70         # the strip along the bottom edge left open for the signal pins
KIT = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


class LefError(Exception):
    pass


# Schematic: gate and diffusion area on each port
def read_subcircuits(paths):
    """{name: (ports, [(name, nodes, model, parameters)])} of every .subckt in PATHS."""
    found = {}
    for path in paths:
        with open(path) as f:
            text = re.sub(r"\n\+", " ", f.read())
        current = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                found[current] = ([p.upper() for p in words[2:]], [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                parameters = dict(w.upper().split("=", 1) for w in words[1:] if "=" in w)
                found[current][1].append((words[0], [n.upper() for n in nodes[:-1]],
                                          nodes[-1].lower(), parameters))
    return found


def port_areas(subcircuits, top):
    """{port: (gate area, diffusion area)} in um2, through the hierarchy."""
    if top not in subcircuits:
        raise LefError("no .subckt %s in the schematic" % top)
    totals = {}

    def walk(name, nets):
        ports, elements = subcircuits[name]
        for instance, nodes, model, parameters in elements:
            outer = [nets.get(n, None) for n in nodes]
            if KIT.match(model):
                drain, gate, source = outer[0], outer[1], outer[2]
                w, l = float(parameters["W"]), float(parameters["L"])
                if gate:
                    totals.setdefault(gate, [0.0, 0.0])[0] += w * l
                if drain:
                    totals.setdefault(drain, [0.0, 0.0])[1] += float(parameters.get("AD", 0))
                if source:
                    totals.setdefault(source, [0.0, 0.0])[1] += float(parameters.get("AS", 0))
            elif model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(outer):
                    raise LefError("%s: %d nodes for the %d ports of %s" % (
                        instance, len(outer), len(inner_ports), model))
                walk(model, {p: o for p, o in zip(inner_ports, outer) if o})
            else:
                raise LefError("%s: no subcircuit %s" % (instance, model))

    ports = subcircuits[top][0]
    walk(top, {p: p for p in ports})
    return {p: tuple(totals.get(p, (0.0, 0.0))) for p in ports}


# Drawing: pins and obstructions
def read_drawing(path, top):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top)
    if cell is None:
        raise LefError("%s: no cell %s" % (path, top))
    return layout, cell


def rectangles(region):
    return [piece.bbox() for piece in region.decompose_trapezoids_to_region().each()]


def pins(layout, cell, strip):
    """{net: [(metal, box)]}: the metal under each label of the top cell; a signal pin
    only where it lies in the bottom strip, which the router reaches."""
    found = {}
    for metal, shape_layer, label_layer in METALS:
        merged = db.Region(cell.begin_shapes_rec(layout.layer(*shape_layer))).merged()
        for text in cell.shapes(layout.layer(*label_layer)).each():
            if not text.is_text():
                continue
            point = text.text_trans.disp
            under = [p for p in merged.each() if p.inside(db.Point(point.x, point.y))]
            if not under:
                raise LefError("label %s on %s at (%.3f, %.3f) has no shape under it" % (
                    text.text_string, metal, point.x * layout.dbu, point.y * layout.dbu))
            region = db.Region(under)
            if metal in OBSTRUCTED:
                region &= db.Region(strip)
                if region.is_empty():
                    raise LefError("pin %s on %s does not reach the bottom strip" % (text.text_string, metal))
            found.setdefault(text.text_string, []).extend((metal, b) for b in rectangles(region))
    return found


def obstructions(layout, cell, pin_shapes, box, strip):
    """{metal: [box]}: the whole block above the pin strip, and any other metal in the strip."""
    found = {}
    for metal, shape_layer, _ in METALS:
        if metal not in OBSTRUCTED:
            continue
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*shape_layer))).merged()
        if drawn.is_empty():
            continue
        boxes = [db.Box(box.left, strip.top, box.right, box.top)]
        mine = db.Region([b for shapes in pin_shapes.values() for m, b in shapes if m == metal])
        boxes += rectangles((drawn & db.Region(strip)) - mine)
        found[metal] = boxes
    return found


def lef_text(name, layout, cell, areas, directions):
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError("%s: the lower-left corner is (%d, %d) nm, not the origin" % (name, box.left, box.bottom))
    strip = db.Box(box.left, box.bottom, box.right, box.bottom + round(ACCESS / layout.dbu))
    found = pins(layout, cell, strip)
    unknown = sorted(set(found) - set(directions))
    if unknown:
        raise LefError("labels that are no port: %s" % " ".join(unknown))
    missing = [p for p in directions if p not in found]
    if missing:
        raise LefError("ports with no label: %s" % " ".join(missing))
    um = lambda v: "%.3f" % (v * layout.dbu)
    lines = ["# %s abstract" % name, "# Generated by layout/lef.py from the drawn block",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO %s" % name, "  CLASS BLOCK ;", "  FOREIGN %s ;" % name, "  ORIGIN 0 0 ;",
             "  SIZE %s BY %s ;" % (um(box.width()), um(box.height())), "  SYMMETRY X Y ;"]
    for port, direction in directions.items():
        gate, diffusion = areas.get(port, (0.0, 0.0))
        lines += ["  PIN %s" % port]
        if direction in ("POWER", "GROUND"):
            lines += ["    DIRECTION INOUT ;", "    USE %s ;" % direction]
        else:
            lines += ["    DIRECTION %s ;" % direction,
                      "    USE %s ;" % ("CLOCK" if port == "CLK" else "SIGNAL")]
            if direction == "INPUT":
                if gate <= 0:
                    raise LefError("input %s drives no gate" % port)
                lines.append("    ANTENNAGATEAREA %.4f ;" % gate)
            else:
                if diffusion <= 0:
                    raise LefError("output %s has no diffusion" % port)
                lines.append("    ANTENNADIFFAREA %.4f ;" % diffusion)
        lines.append("    PORT")
        for metal in [m for m, _, _ in METALS]:
            rects = [b for m, b in found[port] if m == metal]
            if rects:
                lines.append("      LAYER %s ;" % metal)
                lines += ["        RECT %s %s %s %s ;" % (um(b.left), um(b.bottom), um(b.right), um(b.top))
                          for b in rects]
        lines += ["    END", "  END %s" % port]
    lines.append("  OBS")
    for metal, boxes in obstructions(layout, cell, found, box, strip).items():
        lines.append("    LAYER %s ;" % metal)
        lines += ["      RECT %s %s %s %s ;" % (um(b.left), um(b.bottom), um(b.right), um(b.top))
                  for b in boxes]
    lines += ["  END", "END %s" % name, "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def directions_of(ports, outputs, power, ground):
    found = {}
    for port in ports:
        if port in power:
            found[port] = "POWER"
        elif port in ground:
            found[port] = "GROUND"
        elif any(re.fullmatch(pattern, port) for pattern in outputs):
            found[port] = "OUTPUT"
        else:
            found[port] = "INPUT"
    return found


def main(argv):
    parser = argparse.ArgumentParser(description="LEF abstract of a drawn block")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cell", default="tonlatch")
    parser.add_argument("--schematic", nargs="+", default=sorted(glob.glob("cells/*.spice")))
    parser.add_argument("--outputs", nargs="*", default=[r"QA\d", r"QB\d"])
    args = parser.parse_args(argv)
    try:
        subcircuits = read_subcircuits(args.schematic)
        areas = port_areas(subcircuits, args.cell.lower())
        directions = directions_of(subcircuits[args.cell.lower()][0], args.outputs, {"VDD"}, {"VSS"})
        layout, cell = read_drawing(args.gds, args.cell)
        text = lef_text(args.cell, layout, cell, areas, directions)
    except (LefError, OSError) as error:
        print("lef.py: %s" % error, file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.lef)), exist_ok=True)
    with open(args.lef, "w") as f:
        f.write(text)
    print("lef.py: wrote %s (%d pins)" % (args.lef, len(directions)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
