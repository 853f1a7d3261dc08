"""Read-to-write line coupling"""
import collections
import re
import sys

LINE = re.compile(r"^(rbla|rblb|wbl)(\d)$")


def couplings(path):
    """{(read line, write line): F} between the column lines of an extracted netlist."""
    found = collections.defaultdict(float)
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) < 4 or not words[0].upper().startswith("C"):
                continue
            a, b = words[1].lower(), words[2].lower()
            if LINE.match(a) and LINE.match(b):
                read, write = (a, b) if b.startswith("wbl") else (b, a)
                if read.startswith("rbl") and write.startswith("wbl"):
                    found[(read, write)] += float(words[3])
    return found


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: couplings.py EXTRACTED.spice")
    found = couplings(argv[0])
    if not found:
        raise SystemExit("couplings: no read-to-write coupling in %s" % argv[0])
    ranked = sorted(found.items(), key=lambda item: -item[1])
    for (read, write), value in ranked[:6]:
        print("%s to %s: %.3f fF" % (read.upper(), write.upper(), value * 1e15))
    (read, write), value = ranked[0]
    print("worst_read_to_write_ff = %.3f" % (value * 1e15))


if __name__ == "__main__":
    main(sys.argv[1:])
