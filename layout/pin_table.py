"""Pin table of a LEF abstract"""
import re
import sys


def rows(text):
    """(pin, use or direction, metal, x, y, width, antenna) of each PIN, as table cells."""
    found = []
    for name, body in re.findall(r"PIN (\S+)\n(.*?)END \1", text, re.S):
        metal = re.search(r"LAYER (\S+)", body).group(1)
        rects = [[float(v) for v in r] for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+)", body)]
        direction = re.search(r"DIRECTION (\S+)", body).group(1).lower()
        use = re.search(r"USE (\S+)", body).group(1).lower()
        antenna = re.search(r"ANTENNA(GATE|DIFF)AREA (\S+)", body)
        top = max(r[3] for r in rects)
        if use in ("power", "ground"):
            xs = ", ".join("%.2f to %.2f" % (r[0], r[2]) for r in rects)
            found.append((name, use, metal, xs, "0 to %.2f" % top, "%.2f" % (rects[0][2] - rects[0][0]), ""))
        else:
            if antenna is None:
                raise ValueError("PIN %s has no antenna area" % name)
            r = rects[0]
            area = "%s %s" % ({"GATE": "gate", "DIFF": "diffusion"}[antenna.group(1)], antenna.group(2))
            found.append((name, direction, metal, "%.3f" % ((r[0] + r[2]) / 2),
                          "%.2f to %.2f" % (r[1], top), "%.2f" % (r[2] - r[0]), area))
    return found


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: pin_table.py MACRO.lef")
    table = rows(open(argv[0]).read())
    if not table:
        raise SystemExit("pin_table: no PIN in %s" % argv[0])
    print("| pin | direction | metal | x (um) | y (um) | width (um) | antenna area (um2) |")
    print("|---|---|---|---|---|---|---|")
    for row in table:
        print("| " + " | ".join(row) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
