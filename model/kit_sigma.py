"""kit threshold spread bench"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_model  # noqa: E402
import tonlatch_model as model  # noqa: E402

# Every device of these cells is a coordinate of the model's spaces
CELLS = ("tl_bit", "tl_wdrv", "tl_dec", "tl_wwlb", "tl_rx", "tl_row")
COUNT = 200                   # instances a size
BOUND = 3.0                   # standard errors of the spread
DIFFUSION = 0.29              # source and drain length, um

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
SEED = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.MULTILINE | re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^@m\.(\S+?)\.m(\S+)\[delvto\]\s*=\s*(%s)\s*$" % NUMBER)
ERROR = re.compile(r"^\s*error", re.IGNORECASE)


def say(text):
    print("sigmas: " + text, flush=True)


# Netlist
def device_lines(netlist):
    """Count of device lines in each subcircuit, and what the reader would not see
    whole in each (a continued line, a multiplier)."""
    counts, faults, current, device = {}, {}, None, False
    with open(netlist) as f:
        for number, line in enumerate(f, 1):
            match = SUBCKT.match(line)
            if match:
                current = match.group(1).lower()
                counts[current] = 0
                device = False
            elif line.lower().startswith(".ends"):
                current = None
            elif current and line[:1] in "Xx":
                counts[current] += 1
                device = True
                if any(w.lower().startswith(("m=", "mult=")) for w in line.split()):
                    faults.setdefault(current, "line %d: a multiplied device" % number)
            elif current and device and line[:1] == "+":
                faults.setdefault(current, "line %d: a continued device line" % number)
            elif line.strip() and not line.startswith("*"):
                device = False
    return counts, faults


def sizes(netlist):
    """Every distinct (kind, W, L) of the model's cells, W and L in um."""
    cells = run_model.read_cells(netlist)
    lines, faults = device_lines(netlist)
    found = set()
    for cell in CELLS:
        if cell not in cells:
            raise model.ModelError("the netlist holds no %s" % cell)
        if cell in faults:
            raise model.ModelError("%s, %s" % (cell, faults[cell]))
        if len(cells[cell]) != lines[cell]:
            raise model.ModelError("%s: %d device lines, %d read"
                                   % (cell, lines[cell], len(cells[cell])))
        for name, device in sorted(cells[cell].items()):
            if device.kind not in model.A_VT:
                raise model.ModelError("%s.%s: no device kind the model knows, %s"
                                       % (cell, name, device.kind))
            found.add((device.kind, round(device.w, 6), round(device.l, 6)))
    if not found:
        raise model.ModelError("no devices in %s" % ", ".join(CELLS))
    return sorted(found)


# Deck
def mismatch_header(text):
    """The corner's header with the kit's mismatch switched on."""
    if len(SWITCH.findall(text)) != 1:
        raise model.ModelError("the header holds no single .param MC_MM_SWITCH line")
    if len(SEED.findall(text)) != 1:
        raise model.ModelError("the header sets no single seed")
    return SWITCH.sub(".param MC_MM_SWITCH=1", text)


def instance(size, sample):
    return "xsize%d_%d" % (size, sample)


def vector(size, sample, kind):
    return "@m.%s.m%s[delvto]" % (instance(size, sample), kind)


def deck(header, found, count=COUNT):
    """One operating point of count instances of each size, every device off."""
    lines = ["* kit threshold spread", mismatch_header(header).rstrip("\n"),
             "vsupply supply 0 {vdd}"]
    for size, (kind, w, l) in enumerate(found):
        # nMOS gate at 0, pMOS gate at the supply
        terminals = "supply 0 0 0" if "__nfet" in kind else "0 supply supply supply"
        for sample in range(count):
            lines.append("%s %s %s w=%g l=%g ad=%g as=%g pd=%g ps=%g"
                         % (instance(size, sample), terminals, kind, w, l,
                            w * DIFFUSION, w * DIFFUSION, 2 * (w + DIFFUSION),
                            2 * (w + DIFFUSION)))
    lines += [".control", "op"]
    for size, (kind, _w, _l) in enumerate(found):
        lines += ["print %s" % vector(size, sample, kind) for sample in range(count)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(log, found, count=COUNT):
    """Each size's delvto values, V, from the run's log; fails on an error line or a
    missing instance."""
    values = {}
    for line in log.splitlines():
        if ERROR.match(line):
            raise model.ModelError("ngspice: %s" % line.strip())
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(3))
    out = []
    for size, _found in enumerate(found):
        names = [instance(size, sample) for sample in range(count)]
        missing = [n for n in names if n not in values or not math.isfinite(values[n])]
        if missing:
            raise model.ModelError("no delvto of %d instances, %s first"
                                   % (len(missing), missing[0]))
        out.append([values[n] for n in names])
    return out


# Comparison
def spread(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise model.ModelError("a spread needs two values or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def standard_error(sigma, count):
    """Standard error of a standard deviation from count normal samples."""
    return sigma / math.sqrt(2 * (count - 1))


def judge(rows):
    """Count of (spread, sigma, count) rows whose spread lies more than BOUND standard
    errors from sigma, and the ratio spread / sigma farthest from 1."""
    if not rows:
        raise model.ModelError("no sizes to judge")
    outside, worst = 0, None
    for kit, sigma, count in rows:
        if abs(kit - sigma) > BOUND * standard_error(sigma, count):
            outside += 1
        ratio = kit / sigma
        if worst is None or abs(ratio - 1) > abs(worst - 1):
            worst = ratio
    return outside, worst


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(key):
            raise model.ModelError("%s is not set" % key)
    found = sizes(env["SIGNOFF_NETLIST"])
    say("%d sizes, %d instances each" % (len(found), COUNT))
    text = deck(open(env["SIGNOFF_HEADER"]).read(), found)
    folder = env["SIGNOFF_DIR"]
    with open(os.path.join(folder, "spread.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(folder, "spread.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", "spread.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    if code != 0:
        raise model.ModelError("ngspice exited %d" % code)
    values = read_values(open(os.path.join(folder, "spread.log")).read(), found)

    rows = []
    print("%-28s %6s %6s %9s %9s %7s %9s"
          % ("kind", "W um", "L um", "kit mV", "model mV", "ratio", "se off"))
    for (kind, w, l), samples in zip(found, values):
        kit, sigma = spread(samples), model.sigma_vt(kind, w, l)
        rows.append((kit, sigma, len(samples)))
        print("%-28s %6.2f %6.2f %9.2f %9.2f %7.3f %9.2f"
              % (kind, w, l, kit * 1e3, sigma * 1e3, kit / sigma,
                 (kit - sigma) / standard_error(sigma, len(samples))))
    outside, worst = judge(rows)
    print("sizes = %d" % len(found))
    print("outside = %d" % outside)
    print("worst_ratio = %.4f" % worst)


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, OSError, KeyError, ValueError) as error:
        print("sigmas: failed: %s" % error, file=sys.stderr)
        sys.exit(1)
