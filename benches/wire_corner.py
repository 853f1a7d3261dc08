"""Whole-macro bench at the corner's wiring capacitance"""
# signoff extracts the macro once, at one wiring capacitance, whatever the corner's cap.
# This bench scales every capacitor of the extracted macro by the kit's sw_fox_cap of
# the corner's cap section (1.19 high, 0.81 low), the factor that scaled the estimated
# wires before the macro was drawn, and runs a macro deck on it as signoff would.
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import run_model  # noqa: E402
import tonlatch_model as model  # noqa: E402

# The kit's sw_fox_cap at each cap section (parameters_cap_*.spice)
CAP_FACTOR = {"high": 1.19, "low": 0.81, "nom": 1.0}
CAP_FILE = re.compile(r"parameters_cap_(high|low|nom)\.spice")
CAPACITOR = re.compile(r"^(C\S*\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)


def cap_section(header_text):
    """The cap section that the corner's header loads."""
    found = set(CAP_FILE.findall(header_text))
    if len(found) != 1:
        raise model.ModelError("the header loads %d cap sections, not one" % len(found))
    return found.pop()


def scaled(netlist_text, cell, factor):
    """The netlist with every capacitor of subcircuit CELL multiplied by FACTOR, and
    how many it scaled."""
    out, inside, count = [], False, 0
    for line in netlist_text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("c"):
            match = CAPACITOR.match(line)
            if not match:
                raise model.ModelError("cannot read the capacitor %r" % line)
            value = run_model.spice_number(match.group(2).lower())
            line = "%s%.6g%s" % (match.group(1), value * factor, match.group(3))
            count += 1
        out.append(line)
    if not count:
        raise model.ModelError("no capacitor in %s: is the macro extracted?" % cell)
    return "\n".join(out) + "\n", count


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: wire_corner.py DECK")
    env = dict(os.environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            raise model.ModelError("%s is not set" % key)
    section = cap_section(open(env["SIGNOFF_HEADER"]).read())
    factor = CAP_FACTOR[section]
    netlist, count = scaled(open(env["SIGNOFF_NETLIST"]).read(), "tonlatch", factor)
    folder = os.path.join(env["SIGNOFF_DIR"], "wire")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as f:
        f.write(netlist)
    print("wire_corner: cap %s, %d capacitors of the macro scaled by %.2f" % (section, count, factor))

    # The deck as signoff runs it: its probes renamed to the flat macro's names
    cells = run_model.read_cells(path)
    circuit, control = run_model.bench_parts(argv[0], float(env["SIGNOFF_VDD"]),
                                             dict(env, SIGNOFF_NETLIST=path), set(cells), ("xdut",))
    deck = "\n".join(circuit + [".control", "set num_threads=1"] + control + [".endc", ".end"]) + "\n"
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(run_model.START_UP) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(env, SPICE_USERINIT_DIR=folder))
    text = open(os.path.join(folder, "run.log")).read()
    figures = run_model.figures_of(text.splitlines())
    for line in text.splitlines():
        if line.startswith(("storage nodes found", "edges measured", "error")):
            print(line)
    if code != 0 or "read_access_ns" not in figures:
        raise model.ModelError("the deck failed (exit %d); see %s" % (code, folder))
    print("wire_factor = %.2f" % factor)
    print("read_access_ns = %.5g" % figures["read_access_ns"])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except model.ModelError as error:
        print("wire_corner: %s" % error, file=sys.stderr)
        sys.exit(1)
