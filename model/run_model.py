"""tonlatch model bench"""
import argparse
import collections
import concurrent.futures
import json
import math
import os
import random
import re
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tonlatch_model as model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLIES = (1.4, 1.5, 1.65, 1.8, 1.95)
# The read slice's supplies in CI: three, for a law of three constants
FIT_SUPPLIES = (1.4, 1.65, 1.95)
PULSE_PS = 2000.0
STEP_V = 0.01

# Boundary search, in sigma of each device's threshold
NOMINAL_STEP = 0.5            # sensitivity runs at the nominal point
BOUNDARY_STEP = 0.25          # gradient at the boundary, toward the passing side
TOLERANCE = 0.05              # bracket of beta at a failure row's corner
CURVE_TOLERANCE = 0.1         # bracket of beta on the curve against supply
CAP = 25.0                    # farthest distance searched
REFINEMENTS = 4               # most direction updates at the boundary
ACTIVE_SHARE = 0.995          # of the squared nominal gradient, retaken at the boundary
SAMPLES = 64                  # importance samples a boundary
SEEDS = {"write_1": 1101, "write_0": 1102, "read": 1103}

# Processes
WORKERS = 1                   # ngspice processes at once: signoff fills the cores (R21)
CHUNK = 4                     # fewest points that get a process of their own

# The corners of the rows model_write_fail and model_read_fail
ROW_CORNER = {"write": "ss_cold", "read": "fs_cold"}

# The write's space: the word row's devices with a drain or source on bit 0, the
# write decoder or the wordlines, and the write driver
ROW_PREFIXES = ("xb0_", "xdw_")
ROW_LINES = ("wwl", "wwlb")
WRITE_DRIVER = ("xwd", "tl_wdrv")
WRITE_DIRECTIONS = ("1", "0")

# The read's space and the hold's cell: (deck instance, cell, device)
READ_DEVICES = [("xb0", "tl_bit", "XMRA"), ("xb0", "tl_bit", "XMP3"),
                ("xrx", "tl_rx", "XMN1A"), ("xrx", "tl_rx", "XMN1B"), ("xrx", "tl_rx", "XMN1C"),
                ("xrx", "tl_rx", "XMN1D"), ("xrx", "tl_rx", "XMP1")]
HOLD_CELL = ("xc", "tl_bit")

# The macro's slowest read, both ports from word 8 to 7, is the edge the slice models
# and the access bench's worst at every corner
BENCHES = {"write": "benches/write.sp", "readline": "benches/readline.sp",
           "hold": "benches/hold.sp", "slice": "model/read_slice.sp",
           "slowest": "benches/slowest.sp"}

# ngspice as signoff starts it for every deck
# The kit's netlists expand in seconds under ngbehavior=hsa, in minutes without it.
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            "set ngbehavior=hsa"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
POINT = re.compile(r"^model point (\d+)\s*$")
BATCH_END = "model batch end"
SESSION_READY = "model session ready"
POINT_END = "model point end"
QUIT_REASON = re.compile(r"^\s*(model:|write:|hold:|error|Error)")


def say(text):
    print("model: " + text, flush=True)


# Cells from the netlist
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

Device = collections.namedtuple("Device", "name drain gate source body kind w l")


def spice_number(text):
    """A SPICE number with its scale suffix (650000u is 0.65)."""
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnumk]?)$", text.lower())
    if not match:
        raise model.ModelError("cannot read the number %r" % text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(path):
    """(line number, text) of a netlist with its continuation lines joined and its
    comments left out."""
    lines = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            text = line.rstrip("\n")
            if text.startswith("+"):
                if not lines:
                    raise model.ModelError("%s line %d: a continuation with nothing before it"
                                           % (path, number))
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append((number, text))
    return lines


def read_cells(netlist):
    """Each subcircuit's transistors, {cell: {DEVICE NAME: Device}} in netlist order.
    A line that names w and l is a transistor: four nets, its model, and the sizes in
    um; an instance of a subcircuit without sizes is left out."""
    cells, current = {}, None
    for number, line in logical_lines(netlist):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise model.ModelError("%s line %d: a .subckt without a name" % (netlist, number))
            current = words[1].lower()
            cells[current] = {}
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head.startswith("x"):
            sizes = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if "w" not in sizes and "l" not in sizes:
                continue
            nets = [w for w in words[1:] if "=" not in w]
            if "w" not in sizes or "l" not in sizes or len(nets) != 5:
                raise model.ModelError("%s line %d: a transistor needs four nets, a model, w and l: %s"
                                       % (netlist, number, line.strip()))
            drain, gate, source, body, kind = nets
            cells[current][words[0].upper()] = Device(
                words[0], drain, gate, source, body, kind.lower(),
                spice_number(sizes["w"]), spice_number(sizes["l"]))
    return cells


def read_capacitors(netlist, cell):
    """[(net, net, F)] of the capacitors of one subcircuit, nets in lower case."""
    found, inside = [], False
    for number, line in logical_lines(netlist):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise model.ModelError("%s line %d: a capacitor needs two nets and a value" % (netlist, number))
            found.append((words[1].lower(), words[2].lower(), spice_number(words[3].lower())))
    return found


# The read slice's lines and the rows it places, as model/read_slice.sp wires them
SLICE_ROWS = (7, 8)
SLICE_PORTS = "AB"


def slice_lines():
    """The read ports' address lines, in their order over each decoder."""
    return ["%s%s%d" % (port, kind, i) for port in SLICE_PORTS for i in range(4) for kind in "TC"]


def wire_between(caps, group, other):
    """Capacitance from the nets of GROUP to the nets of OTHER (None: to any net
    outside GROUP)."""
    total = 0.0
    for a, b, c in caps:
        for x, y in ((a, b), (b, a)):
            if x in group and (y not in group if other is None else y in other):
                total += c
    return total


def slice_wire(macro, row):
    """The read slice's wire from the macro's extraction, less what its two extracted
    rows already hold: {parameter: F}. A row's decoder input joins the line it taps."""
    lines = slice_lines()
    own = lambda net, r: {net} | ({"%s%d" % (net[0], int(net[2]))} if (r >> int(net[2])) & 1 == (net[1] == "t") else set())
    ground, pair = [], []
    for k, name in enumerate(lines):
        net = name.lower()
        rows = sum(wire_between(row, own(net, r), None) for r in SLICE_ROWS)
        ground.append(wire_between(macro, {net}, None) - rows)
        if k % 8 != 7:
            nxt = lines[k + 1].lower()
            pair.append(wire_between(macro, {net}, {nxt})
                        - sum(wire_between(row, own(net, r), own(nxt, r)) for r in SLICE_ROWS))
    read = ["rbl%s%d" % (port.lower(), b) for port in SLICE_PORTS for b in range(8)]
    rbl = [wire_between(macro, {n}, None) - 2 * wire_between(row, {n}, None) for n in read]
    face = [wire_between(macro, {"rblb%d" % b}, {"rblb%d" % (b + 1)})
            - 2 * wire_between(row, {"rblb%d" % b}, {"rblb%d" % (b + 1)}) for b in (0, 2, 4, 6)]
    # A receiver's output runs to its output latch inside the column
    out = [wire_between(macro, {"xc%d_o%s" % (b, port.lower())}, None)
           for port in SLICE_PORTS for b in range(8)]
    mean = lambda values: sum(values) / len(values)
    # Each coupling also sits in its nets' totals: take it out of the part to ground
    wire = {"c_pair": mean(pair), "c_face": mean(face), "c_out": mean(out)}
    wire["c_line"] = mean(ground) - 2 * wire["c_pair"] * 14 / 16
    wire["c_rbl"] = mean(rbl) - wire["c_face"] / 2
    if min(wire.values()) <= 0:
        raise model.ModelError("slice wire from the macro's extraction is not positive: %s" % wire)
    return wire


# Spaces
class Space:
    """Normalised threshold space: one coordinate a device, u = dVt / sigma_Vt. members
    are (deck instance, Device)."""

    def __init__(self, members):
        if not members:
            raise model.ModelError("a threshold space without devices")
        self.members = list(members)
        self.sigmas = [model.sigma_vt(device.kind, device.w, device.l) for _, device in self.members]

    def __len__(self):
        return len(self.members)

    def names(self):
        return [device_label(instance, device) for instance, device in self.members]

    def vectors(self):
        """Each device's threshold shift as ngspice names it."""
        return ["@m.%s.%s.m%s[delvto]" % (instance, device.name.lower(), device.kind)
                for instance, device in self.members]

    def volts(self, point):
        return [u * sigma for u, sigma in zip(point, self.sigmas)]


def device_label(instance, device):
    """The device's schematic name, or for an extracted device its kind, width and nets."""
    if re.fullmatch(r"x\d+", device.name.lower()):
        return "%s.%s %s W=%g d=%s g=%s s=%s" % (
            instance, device.name, device.kind.replace("sky130_fd_pr__", ""), device.w,
            device.drain, device.gate, device.source)
    return "%s.%s" % (instance, device.name)


def on_write_path(net):
    net = net.lower()
    return net.startswith(ROW_PREFIXES) or net in ROW_LINES


def write_space(cells):
    """Bit 0, the write decoder and the WWLB driver of the word row (a drain or source on
    their nets; the other bits only take wordlines on their gates), and the write driver."""
    for cell in ("tl_row", WRITE_DRIVER[1]):
        if cell not in cells:
            raise model.ModelError("the netlist holds no %s" % cell)
    row = [d for d in cells["tl_row"].values() if on_write_path(d.drain) or on_write_path(d.source)]
    nets = {n.lower() for d in row for n in (d.drain, d.source)}
    for want in ("xb0_s", "xb0_sb", "xb0_f") + ROW_LINES:
        if want not in nets:
            raise model.ModelError("the row's write space has no device on %s" % want)
    if not any(n.startswith("xdw_") for n in nets):
        raise model.ModelError("the row's write space has no write decoder")
    driver = list(cells[WRITE_DRIVER[1]].values())
    return Space([("xrow", d) for d in row] + [(WRITE_DRIVER[0], d) for d in driver])


def listed_space(cells, listed):
    members = []
    for instance, cell, name in listed:
        if name not in cells.get(cell, {}):
            raise model.ModelError("the netlist's %s holds no %s" % (cell, name))
        members.append((instance, cells[cell][name]))
    return Space(members)


def hold_space(cells):
    """Every device of the held cell, as the netlist names them."""
    instance, cell = HOLD_CELL
    if not cells.get(cell):
        raise model.ModelError("the netlist holds no %s" % cell)
    return Space([(instance, d) for d in cells[cell].values()])


# Decks
def header_at(header, vdd):
    """The corner's header with its supply replaced by vdd."""
    text = open(header).read()
    pattern = re.compile(r"^\.param vdd=\S+$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise model.ModelError("%s: no single .param vdd line" % header)
    return pattern.sub(".param vdd=%g" % vdd, text)


def expand(path, listed, seen=()):
    """Lines of a deck file with its includes spelled out, leaving out every file that
    defines a cell the netlist already holds."""
    full = os.path.join(ROOT, path)
    if full in seen:
        raise model.ModelError("%s includes itself" % path)
    lines = open(full).read().splitlines()
    if any(SUBCKT.match(l) and SUBCKT.match(l).group(1).lower() in listed for l in lines):
        return []
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            out += expand(match.group(1).strip("\"'"), listed, seen + (full,))
        else:
            out.append(line)
    return out


def flat_names(lines, instance):
    """Probe names on an extracted, flat instance: xdut.xarr.xr5.xb0_s becomes
    xdut.xarr_xr5_xb0_s, as signoff rewrites a deck bench (a command bench is not)."""
    pattern = re.compile(r"(?i)(?<![\w.])(%s\.)((?:x[\w\[\]]*\.)+)" % re.escape(instance))
    return [pattern.sub(lambda m: m.group(1) + m.group(2).replace(".", "_"), line) for line in lines]


def bench_parts(path, vdd, env, listed, flat=()):
    """A bench's circuit (title, corner header at vdd, the netlist, its elements) and
    the body of its .control section; FLAT names the instances of extracted cells."""
    body = expand(path, listed)
    for instance in flat:
        body = flat_names(body, instance)
    control = [i for i, l in enumerate(body) if l.strip().lower() == ".control"]
    ends = [i for i, l in enumerate(body) if l.strip().lower() == ".endc"]
    if not body or len(control) != 1 or len(ends) != 1 or ends[0] < control[0]:
        raise model.ModelError("%s: needs a title and one .control section" % path)
    circuit = body[:1] + header_at(env["SIGNOFF_HEADER"], vdd).splitlines()
    circuit.append(".include %s" % env["SIGNOFF_NETLIST"])
    circuit += body[1:control[0]]
    return circuit, joined(body[control[0] + 1:ends[0]])


def joined(lines):
    """Control lines with each continuation (+) joined to the line before, as a deck
    joins them and the input of a session does not."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def with_wire(circuit, wire):
    """The slice's circuit with its .param defaults of the wire replaced by WIRE's."""
    out = []
    for line in circuit:
        match = re.match(r"^\.param\s+(c_\w+)\s*=", line.strip(), re.IGNORECASE)
        if match and match.group(1).lower() in wire:
            line = ".param %s=%.6g" % (match.group(1), wire[match.group(1).lower()])
        out.append(line)
    return out


def prelude_lines(circuit, space):
    """The circuit and the start of its control section: each base threshold read once."""
    lines = list(circuit) + [".control", "set num_threads=1", "option noinit"]
    vectors = space.vectors() if space else []
    if vectors:
        lines.append("* Read each base threshold once")
    for n, vector in enumerate(vectors):
        lines += ["let base%d = 1e9" % n, "let base%d = %s" % (n, vector),
                  "if base%d gt 1e8" % n, '  echo "model: no threshold %s"' % vector,
                  "  quit 1", "end"]
    return lines


def point_lines(control, space, number, volts):
    """One point: the last point's plots cleared (and its saves, where the body makes
    its own), its marker, every device of the space altered to its base plus the
    point's shift (V) and read back, then the bench's control body."""
    vectors = space.vectors() if space else []
    if len(volts) != len(vectors):
        raise model.ModelError("a point of %d shifts in a space of %d devices" % (len(volts), len(vectors)))
    resets = ["destroy all"]
    if any(l.split()[:1] == ["save"] for l in control):
        resets.append("delete all")
    lines = ["* Point %d" % number] + (resets if number > 1 else []) + ['echo "model point %d"' % number]
    for n, (vector, shift) in enumerate(zip(vectors, volts)):
        lines.append("alter %s = base%d + %.10g" % (vector, n, shift))
        if shift != 0:
            # A silent no-op alter would leave the device at its base
            lines += ["let moved = -1e9", "let moved = %s - base%d" % (vector, n),
                      "if abs(moved - %.10g) gt 1e-7" % shift,
                      '  echo "model: %s did not move"' % vector, "  quit 1", "end"]
    return lines + list(control)


def batch_text(circuit, control, space, shifts):
    """One deck for many points, run in turn."""
    lines = prelude_lines(circuit, space)
    for number, volts in enumerate(shifts, 1):
        lines += point_lines(control, space, number, volts)
    lines += ['echo "%s"' % BATCH_END, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def session_text(circuit, space):
    """The deck of a session: the prelude, then commands from its input."""
    lines = prelude_lines(circuit, space) + ["set nomoremode", 'echo "%s"' % SESSION_READY, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs
Split = collections.namedtuple("Split", "whole cut cut_lines ended")


def split_points(text):
    """A batch log by its point markers: {number: lines} of every point whose output
    ended (another marker or the batch's end follows), the number and lines of a point
    cut off, and whether the batch ended."""
    whole, current, lines, ended = {}, None, [], False
    for line in text.splitlines():
        match = POINT.match(line)
        if match or line.strip() == BATCH_END:
            if current is not None:
                whole[current] = lines
            if not match:
                current, ended = None, True
                break
            current, lines = int(match.group(1)), []
            if current != len(whole) + 1:
                raise model.ModelError("a batch log jumps to point %d after %d points" % (current, len(whole)))
        elif current is not None:
            lines.append(line)
    return Split(whole, current, lines if current is not None else [], ended)


def figures_of(lines):
    """Every "name = number" line."""
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_figures(log):
    """Every "name = number" line of a run's log."""
    with open(log) as f:
        return figures_of(f.read().splitlines())


def need(figures, names, where):
    missing = [n for n in names if n not in figures or not math.isfinite(figures[n])]
    if missing:
        raise model.ModelError("%s printed no %s" % (where, ", ".join(missing)))
    return [figures[n] for n in names]


def quit_reason(lines):
    reasons = [l.strip() for l in lines if QUIT_REASON.match(l)]
    return reasons[-1] if reasons else "no message"


class Runner:
    """Runs batches of points in numbered folders under SIGNOFF_DIR, at most WORKERS
    ngspice processes at once, and counts points and processes."""

    def __init__(self, env, cells):
        self.env = env
        self.listed = set(cells)
        # The macro's extraction is flat: it holds transistors of its own
        self.flat = ("xdut",) if cells.get("tonlatch") else ()
        self.wire = {}
        if self.flat:
            self.wire = slice_wire(read_capacitors(env["SIGNOFF_NETLIST"], "tonlatch"),
                                   read_capacitors(env["SIGNOFF_NETLIST"], "tl_row"))
            say("read slice wire from the macro's extraction: %s"
                % ", ".join("%s %.2f fF" % (k, v * 1e15) for k, v in sorted(self.wire.items())))
        self.count = 0
        self.processes = 0
        self.lock = threading.Lock()
        self.slots = threading.Semaphore(WORKERS)
        start_up = os.path.join(env["SIGNOFF_DIR"], "spice")
        os.makedirs(start_up, exist_ok=True)
        with open(os.path.join(start_up, ".spiceinit"), "w") as f:
            f.write("\n".join(START_UP) + "\n")
        self.spice_env = dict(os.environ, SPICE_USERINIT_DIR=start_up)

    def ngspice(self, bench, text):
        """Run one deck in a folder of its own; its exit code, log text and folder."""
        with self.slots:
            folder = self.folder(bench)
            with open(os.path.join(folder, "run.sp"), "w") as f:
                f.write(text)
            with open(os.path.join(folder, "run.log"), "w") as log:
                code = subprocess.call(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT, env=self.spice_env)
        with open(os.path.join(folder, "run.log")) as f:
            return code, f.read(), folder

    def batch(self, bench, vdd, space, shifts, what):
        """Figures of each point (shifts in V, one a device of space) in one process;
        the points after one that quit rerun in a fresh process. Results are figure
        dicts, or a ModelError for a point that quit."""
        circuit, control = bench_parts(BENCHES[bench], vdd, self.env, self.listed, self.flat)
        if bench == "slice":
            circuit = with_wire(circuit, self.wire)
        results = []
        while len(results) < len(shifts):
            rest = shifts[len(results):]
            code, log, folder = self.ngspice(bench, batch_text(circuit, control, space, rest))
            split = split_points(log)
            done = [figures_of(split.whole[n]) for n in sorted(split.whole)]
            if split.ended:
                if code != 0 or len(done) != len(rest):
                    raise model.ModelError("%s: ngspice exited %d after %d of %d points"
                                           % (folder, code, len(done), len(rest)))
            elif split.cut is None:
                raise model.ModelError("%s: ngspice exited %d before its first point: %s"
                                       % (folder, code, quit_reason(log.splitlines())))
            elif code == 0:
                # the bench quit by itself after its figures
                done.append(figures_of(split.cut_lines))
            else:
                done.append(model.ModelError("%s: point %d (%s) quit: %s" % (
                    folder, split.cut, what, quit_reason(split.cut_lines))))
            with self.lock:
                self.count += len(done)
            say("%s at %.2f V: %d of %d points in %s (%s)"
                % (bench, vdd, len(done), len(rest), os.path.relpath(folder, self.env["SIGNOFF_DIR"]), what))
            results += done
        return results

    def many(self, bench, vdd, space, shifts, what):
        """Figures of independent points, in up to WORKERS processes at once; fails on
        the first point that quit once every point has run."""
        count = max(1, min(WORKERS, len(shifts) // CHUNK))
        size = -(-len(shifts) // count)
        chunks = [shifts[i:i + size] for i in range(0, len(shifts), size)]
        parts = at_once([lambda c=c: self.batch(bench, vdd, space, c, what) for c in chunks])
        results = [r for part in parts for r in part]
        for result in results:
            if isinstance(result, Exception):
                raise result
        return results

    def one(self, bench, vdd, space=None, shift=None, what=""):
        return self.many(bench, vdd, space, [shift or ([0.0] * len(space) if space else [])], what)[0]

    def folder(self, bench):
        """A numbered run folder of its own."""
        with self.lock:
            self.processes += 1
            folder = os.path.join(self.env["SIGNOFF_DIR"], bench, "%04d" % self.processes)
        os.makedirs(folder, exist_ok=True)
        return folder

    def session(self, bench, vdd, space):
        return Session(self, bench, vdd, space)


class Session:
    """One ngspice process that runs points one after another, each sent on its input
    when the last has ended, for a search whose next point depends on the last: the
    kit and the netlist are read once. A point that quits ends the process, and the
    next point starts another. It holds one of the Runner's slots while it lives."""

    def __init__(self, runner, bench, vdd, space):
        self.runner, self.bench, self.vdd, self.space = runner, bench, vdd, space
        circuit, self.control = bench_parts(BENCHES[bench], vdd, runner.env, runner.listed, runner.flat)
        self.circuit = with_wire(circuit, runner.wire) if bench == "slice" else circuit
        self.process = self.log = None
        self.number = 0

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def start(self):
        self.runner.slots.acquire()
        try:
            self.folder = self.runner.folder(self.bench)
            with open(os.path.join(self.folder, "run.sp"), "w") as f:
                f.write(session_text(self.circuit, self.space))
            self.log = open(os.path.join(self.folder, "run.log"), "w")
            self.process = subprocess.Popen(
                ["stdbuf", "-oL", "ngspice", "-p", "run.sp"], cwd=self.folder, env=self.runner.spice_env,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except BaseException:
            self.runner.slots.release()
            raise
        self.number = 0
        lines, ended = self.read_to(SESSION_READY)
        if not ended:
            raise model.ModelError("%s: ngspice exited %d before its first point: %s"
                                   % (self.folder, self.end(), quit_reason(lines)))

    def read_to(self, marker):
        """Output lines up to a line that is marker, and whether it came."""
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                return lines, True
            lines.append(line.rstrip("\n"))
        self.log.flush()
        return lines, False

    def end(self):
        """Wait for the process and free its slot: its exit code."""
        process, self.process = self.process, None
        try:
            process.stdin.close()
        except OSError:
            pass
        code = process.wait()
        self.log.close()
        self.runner.slots.release()
        return code

    def close(self):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except OSError:
                pass
            self.end()

    def run(self, volts, what):
        """The figures of one point (shifts in V, one a device of space)."""
        if self.process is None:
            self.start()
        self.number += 1
        lines = point_lines(self.control, self.space, self.number, volts) + ['echo "%s"' % POINT_END]
        try:
            self.process.stdin.write("\n".join(lines) + "\n")
            self.process.stdin.flush()
        except OSError:
            pass
        out, ended = self.read_to(POINT_END)
        with self.runner.lock:
            self.runner.count += 1
        marker = "model point %d" % self.number
        starts = [n for n, line in enumerate(out) if line.strip() == marker]
        if len(starts) != 1:
            code = None if ended else self.end()
            raise model.ModelError("%s: point %d (%s) printed no marker of its own%s"
                                   % (self.folder, self.number, what,
                                      "" if code is None else ", ngspice exited %d" % code))
        body = out[starts[0] + 1:]
        say("%s at %.2f V: point %d in %s (%s)"
            % (self.bench, self.vdd, self.number, os.path.relpath(self.folder, self.runner.env["SIGNOFF_DIR"]), what))
        if ended:
            return figures_of(body)
        code = self.end()
        if code == 0:
            # the bench quit by itself after its figures
            return figures_of(body)
        raise model.ModelError("%s: point %d (%s) quit: %s" % (self.folder, self.number, what, quit_reason(body)))


def at_once(calls):
    """Results of independent calls, in the calls' order; the Runner's slots bound the
    processes."""
    if len(calls) == 1:
        return [calls[0]()]
    with concurrent.futures.ThreadPoolExecutor(len(calls)) as pool:
        return list(pool.map(lambda call: call(), calls))


# Figures
def write_excess(figures, direction):
    """Settle time of one write direction over the pulse, ps; math.inf where it did
    not flip (a write of 0 whose preset, the write of 1, failed is not judged and
    counts failed too)."""
    key = "settle_%s_ps" % direction
    if key in figures:
        return figures[key] - PULSE_PS
    if "flipped" not in figures:
        raise model.ModelError("a write run printed no verdict")
    if figures["flipped"] == 1:
        raise model.ModelError("a write run flipped but printed no %s" % key)
    return math.inf


def write_excesses(figures):
    return {"write_%s" % k: write_excess(figures, k) for k in WRITE_DIRECTIONS}


def read_excess(figures):
    return -need(figures, ["margin_mv"], "readline")[0]


def read_excesses(figures):
    return {"read": read_excess(figures)}


class Figure:
    """One failure figure: its bench, its space and its excess from a run."""

    def __init__(self, key, bench, space, excess, runner):
        self.key = key
        self.name = key.replace("_", " ")
        self.bench = bench
        self.space = space
        self.excess = excess
        self.runner = runner

    def at_many(self, vdd, points, what):
        runs = self.runner.many(self.bench, vdd, self.space, [self.space.volts(p) for p in points], what)
        return [self.excess(figures) for figures in runs]


# Boundary search
def sensitivities(runner, bench, space, vdd, excesses):
    """Nominal excesses and their gradient per sigma, one run a device. excesses maps
    a run's figures to {key: excess}."""
    points = [[0.0] * len(space)]
    for n in range(len(space)):
        points.append([NOMINAL_STEP if m == n else 0.0 for m in range(len(space))])
    runs = runner.many(bench, vdd, space, [space.volts(p) for p in points],
                       "nominal and %d devices +%.2g sigma" % (len(space), NOMINAL_STEP))
    nominal = excesses(runs[0])
    for key, value in nominal.items():
        if not math.isfinite(value):
            raise model.ModelError("%s %s fails at the nominal point at %.2f V" % (bench, key, vdd))
    gradient = {key: [] for key in nominal}
    for figures in runs[1:]:
        shifted = excesses(figures)
        for key in nominal:
            # a shifted run that fails counts as reaching the boundary, a bound
            value = shifted[key] if math.isfinite(shifted[key]) else 0.0
            gradient[key].append((value - nominal[key]) / NOMINAL_STEP)
    return nominal, gradient


def line_search(figure, vdd, direction, nominal, guess, tolerance):
    """beta along a unit direction from a first guess, the passing end of the final
    bracket as the boundary point, and the bracket's middle as the sampling shift. The
    search's points run in one session, each after the last."""
    with figure.runner.session(figure.bench, vdd, figure.space) as session:
        def excess(t):
            point = [t * d for d in direction]
            return figure.excess(session.run(figure.space.volts(point), "%s at %.3f sigma" % (figure.name, t)))

        search = model.Search(excess, tolerance, CAP)
        beta, e_pass, failed = search.find(guess, nominal)
    middle = beta if failed is None else (beta + failed) / 2
    return {"beta": beta, "excess": e_pass, "failed": failed, "runs": len(search.runs),
            "point": [beta * d for d in direction], "shift": [middle * d for d in direction],
            "direction": list(direction), "beyond_cap": failed is None}


def linear_guess(nominal, gradient):
    """Distance to the boundary if the excess were linear, the search's first step."""
    slope = model.norm(gradient)
    return -nominal / slope if slope > 0 else CAP


def active_devices(gradient, share=ACTIVE_SHARE):
    """Indices of the fewest devices that together carry share of the squared gradient."""
    order = sorted(range(len(gradient)), key=lambda n: -gradient[n] ** 2)
    total = sum(g * g for g in gradient)
    chosen, running = [], 0.0
    for n in order:
        chosen.append(n)
        running += gradient[n] ** 2
        if running >= share * total:
            break
    return sorted(chosen)


def refine(figure, vdd, nominal, gradient, found):
    """Direction updates at the boundary until beta moves by under TOLERANCE, or lies
    2 sigma past the floor after at least one update."""
    best = found
    active = active_devices(gradient)
    history = [found["beta"]]
    for _ in range(REFINEMENTS):
        if found["beyond_cap"]:
            break
        base = found["point"]
        e_base = found["excess"]
        local = list(gradient)
        steps = {n: -BOUNDARY_STEP if gradient[n] > 0 else BOUNDARY_STEP for n in active}
        points = []
        for n in active:
            point = list(base)
            point[n] += steps[n]
            points.append(point)
        excesses = figure.at_many(vdd, points, "%s gradient at %.3f sigma" % (figure.name, found["beta"]))
        for n, e in zip(active, excesses):
            if not math.isfinite(e):
                raise model.ModelError("%s: a step toward the passing side failed at the boundary"
                                       % figure.name)
            local[n] = (e - e_base) / steps[n]
        target = model.design_point(base, local, e_base)
        found = line_search(figure, vdd, model.unit(target), nominal, model.norm(target), TOLERANCE)
        history.append(found["beta"])
        if found["beta"] < best["beta"]:
            best = found
        # Past the floor by 2 sigma the row prints the floor however far the boundary is
        if abs(history[-1] - history[-2]) < TOLERANCE or best["beta"] > model.FLOOR_SIGMA + 2:
            break
    best = dict(best, history=history, active=[figure.space.names()[n] for n in active])
    return best


def sample(figure, vdd, shift, seed, count=SAMPLES):
    """Mean-shifted importance sampling at shift: the estimate and its error."""
    rng = random.Random(seed)
    points = [[u + rng.gauss(0.0, 1.0) for u in shift] for _ in range(count)]
    excesses = figure.at_many(vdd, points, "%s, %d samples" % (figure.name, count))
    outcomes = [(e >= 0, model.shifted_weight(x, shift)) for x, e in zip(points, excesses)]
    estimate, error = model.importance_estimate(outcomes)
    return {"estimate": estimate, "error": error, "samples": count, "seed": seed,
            "failed": sum(1 for failed, _ in outcomes if failed)}


def boundary(figure, vdd, nominal, gradient, refined, characterise=False):
    """A figure's boundary on its sensitivity direction, refined where asked. A
    characterisation also refines it where it lies within 2 sigma past the floor, and
    samples it once refined, unless it then lies over 2 sigma past the floor, where its
    row prints the floor."""
    linear = linear_guess(nominal, gradient)
    result = line_search(figure, vdd, model.unit(gradient), nominal, linear, TOLERANCE)
    say("%s: linear %.2f sigma, on the sensitivity direction %.2f sigma (%d runs)"
        % (figure.name, linear, result["beta"], result["runs"]))
    if characterise and not result["beyond_cap"] and result["beta"] < model.FLOOR_SIGMA + 2:
        refined = True
    if refined:
        result = refine(figure, vdd, nominal, gradient, result)
        say("%s: refined %s sigma" % (figure.name, " -> ".join("%.3f" % b for b in result["history"])))
        if characterise and not result["beyond_cap"]:
            if result["beta"] > model.FLOOR_SIGMA + 2:
                say("%s: %.2f sigma, over 2 sigma past the floor: not sampled"
                    % (figure.name, result["beta"]))
            else:
                result["sampled"] = sample(figure, vdd, result["shift"], SEEDS[figure.key])
                say("%s: importance sampling %.3g, standard error %.2g (%d of %d failed), Q(beta) %.3g"
                    % (figure.name, result["sampled"]["estimate"], result["sampled"]["error"],
                       result["sampled"]["failed"], SAMPLES, model.tail(result["beta"])))
    if result["beyond_cap"]:
        say("%s: nothing fails within %.0f sigma; its beta prints as that bound" % (figure.name, CAP))
    result["linear_beta"] = linear
    return result


# Read access
def slice_access(figures):
    """The slice's own read access: line, decoder, then the slower read-line direction."""
    line, dec, rise, rx_rise, fall, rx_fall = need(
        figures, ["slice_%s_ns" % s for s in model.STAGES], "slice")
    return line + dec + max(rise + rx_rise, fall + rx_fall)


def read_access(runner, vdd, supplies):
    """The whole macro's slowest read beside the stage laws fitted to the read slice at
    each supply."""
    runs = at_once([lambda: runner.one("slowest", vdd, what="whole macro")]
                   + [lambda v=v: runner.one("slice", v, what="read slice") for v in supplies])
    access = need(runs[0], ["read_access_ns"], "slowest")[0]
    slices = dict(zip(supplies, runs[1:]))
    stages = {}
    for stage in model.STAGES:
        delays = [need(slices[v], ["slice_%s_ns" % stage], "slice")[0] for v in supplies]
        stages[stage] = model.fit_alpha_power(supplies, delays)
        say("stage %s: k %.4g, Vt %.3f V, alpha %.3f" % ((stage,) + stages[stage]))
    return access, slices, stages


# Characterisation
def hold_figure(runner, vdd, space):
    """Hold margin and its linear sigma at vdd."""
    shifts = [[0.0] * len(space)]
    for n in range(len(space)):
        shifts.append([STEP_V if m == n else 0.0 for m in range(len(space))])
    runs = [need(figures, ["hnm_mv"], "hold")[0] for figures in
            runner.many("hold", vdd, space, shifts, "nominal and %d devices +%g V" % (len(space), STEP_V))]
    pairs = [((shifted - runs[0]) / STEP_V, sigma) for shifted, sigma in zip(runs[1:], space.sigmas)]
    return runs[0], model.sigma_from_sensitivities(pairs)


def supply_point(figures, found, gradient, v):
    """Nominal excesses and each figure's beta along its final direction at supply v."""
    write_run, read_run = at_once([
        lambda: figures["write_1"].runner.one("write", v, figures["write_1"].space, what="nominal"),
        lambda: figures["read"].runner.one("readline", v, figures["read"].space, what="nominal")])
    excess = dict(write_excesses(write_run), **read_excesses(read_run))

    def search(key):
        guess = linear_guess(excess[key], gradient[key]) if math.isfinite(excess[key]) else CAP
        return line_search(figures[key], v, found[key]["direction"], excess[key], guess,
                           CURVE_TOLERANCE)["beta"]

    betas = dict(zip(figures, at_once([lambda k=k: search(k) for k in figures])))
    return excess, betas


def failure(betas):
    """Failure probability of the boundaries added, at most 1, and whether every one is
    the floor."""
    terms = [model.failure_from_beta(b) for b in betas]
    return min(1.0, sum(p for p, _ in terms)), all(floor for _, floor in terms)


def direction_record(space, found):
    """A boundary's record with its direction's largest components by device."""
    names = space.names()
    weights = sorted(zip(names, found["direction"]), key=lambda item: -abs(item[1]))
    record = {k: v for k, v in found.items() if k not in ("point", "shift", "direction")}
    record["direction"] = {name: round(value, 4) for name, value in weights if abs(value) >= 0.01}
    record["shift"] = {name: round(u, 4) for name, u in zip(names, found["shift"]) if abs(u) >= 0.01}
    return record


def ppm(p):
    return p * 1e6


def wanted(corner, characterise):
    """The failure figures a run computes: in CI each row's at its own corner only."""
    keys = ["write_%s" % k for k in WRITE_DIRECTIONS] + ["read"]
    return [k for k in keys if characterise or corner == ROW_CORNER[k.split("_")[0]]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="tonlatch model bench")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--failure", action="store_true",
                      help="the failure figures of the corner's rows, each at its boundary, in place of read access")
    mode.add_argument("--characterise", action="store_true",
                      help="read access fitted at every supply, the curves against supply, every boundary, "
                           "sampled, the hold margin and the sigmas")
    args = parser.parse_args(argv)
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                "SIGNOFF_CORNER"):
        if not env.get(key):
            raise model.ModelError("%s is not set" % key)
    corner, vdd = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
    if vdd not in SUPPLIES:
        raise model.ModelError("the corner's supply %.3f V is not a model supply" % vdd)
    timed = not args.failure
    supplies = SUPPLIES if args.characterise else FIT_SUPPLIES
    keys = wanted(corner, args.characterise) if args.failure or args.characterise else []
    if args.failure and not keys:
        raise model.ModelError("no failure row lies at corner %s" % corner)
    cells = read_cells(env["SIGNOFF_NETLIST"])
    for cell in ("tl_bit", "tl_rx", "tl_row"):
        if cell not in cells:
            raise model.ModelError("the netlist holds no %s" % cell)
    runner = Runner(env, cells)
    if args.characterise:
        doing = "characterisation"
    elif args.failure:
        doing = "failure figures of its rows: %s" % ", ".join(k.replace("_", " ") for k in keys)
    else:
        doing = "read access fitted at %s V" % ", ".join("%g" % v for v in supplies)
    say("corner %s at %.2f V, %s; %d ngspice process%s at a time"
        % (corner, vdd, doing, WORKERS, "" if WORKERS == 1 else "es"))

    # Set up each failure figure on its space
    spaces, figures = {}, {}
    if any(k.startswith("write") for k in keys):
        spaces["write"] = write_space(cells)
        say("write space: %d devices of the word row and the write driver" % len(spaces["write"]))
        for k in WRITE_DIRECTIONS:
            figures["write_%s" % k] = Figure("write_%s" % k, "write", spaces["write"],
                                             lambda f, k=k: write_excess(f, k), runner)
    if "read" in keys:
        spaces["read"] = listed_space(cells, READ_DEVICES)
        figures["read"] = Figure("read", "readline", spaces["read"], read_excess, runner)
    hold_devices = hold_space(cells) if args.characterise else None

    def failures():
        """Sensitivities at the nominal point, then each boundary, refined at its failure
        row's corner; the hold margin where characterised."""
        sweeps = []
        if "write" in spaces:
            sweeps.append(lambda: sensitivities(runner, "write", spaces["write"], vdd, write_excesses))
        if "read" in spaces:
            sweeps.append(lambda: sensitivities(runner, "readline", spaces["read"], vdd, read_excesses))
        if hold_devices:
            sweeps.append(lambda: hold_figure(runner, vdd, hold_devices))
        done = at_once(sweeps) if sweeps else []
        nominal, gradient = {}, {}
        for result in done[:len(spaces)]:
            nominal.update(result[0])
            gradient.update(result[1])
        found = dict(zip(keys, at_once([
            lambda k=k: boundary(figures[k], vdd, nominal[k], gradient[k],
                                 corner == ROW_CORNER[k.split("_")[0]], args.characterise)
            for k in keys]))) if keys else {}
        return nominal, gradient, found, done[-1] if hold_devices else None

    # Time the whole macro's slowest read beside the read slice, while the rest runs
    calls = ([lambda: read_access(runner, vdd, supplies)] if timed else []) + ([failures] if keys else [])
    results = at_once(calls)
    record = {"corner": corner, "vdd": vdd, "pulse_ps": PULSE_PS, "characterised": args.characterise}
    if timed:
        access, slices, stages = results.pop(0)
        access_model = model.read_access(vdd, stages)
        error_pct = abs(access_model - access) / access * 100
        record.update(supplies=list(supplies),
                      stages={s: dict(zip(("k", "vt", "alpha"), stages[s])) for s in stages},
                      read_access_transistor_ns=access, read_access_error_pct=error_pct,
                      read_access_model_ns=[model.read_access(v, stages) for v in supplies],
                      read_access_slice_ns=[slice_access(slices[v]) for v in supplies])
    nominal, gradient, found, hold = results.pop(0) if keys else ({}, {}, {}, None)
    if keys:
        record.update(cap_sigma=CAP, floor=model.FLOOR,
                      boundaries={k: direction_record(figures[k].space, found[k]) for k in keys})
    for kind, space in spaces.items():
        record["%s_devices" % kind] = space.names()
    if "read" in gradient:
        record["read_sigma_mv"] = model.norm(gradient["read"])
    if "write_1" in gradient:
        # linear sigma of the slower direction, for the comparison with samples
        slower = max(("write_%s" % k for k in WRITE_DIRECTIONS), key=lambda k: nominal[k])
        record["write_sigma_ps"] = model.norm(gradient[slower])

    if args.characterise:
        hold, hold_sigma = hold
        say("hold margin %.1f mV, sigma %.2f mV" % (hold, hold_sigma))
        record.update(hold_margin_mv=hold, hold_sigma_mv=hold_sigma, hold_devices=hold_devices.names())

        # Take the curve against supply on each final direction
        others = [v for v in SUPPLIES if v != vdd]
        points = dict(zip(others, at_once([lambda v=v: supply_point(figures, found, gradient, v)
                                           for v in others])))
        points[vdd] = (nominal, {key: found[key]["beta"] for key in found})
        curve = {"write_settle_ps": [], "read_margin_mv": [], "write_beta_1": [], "write_beta_0": [],
                 "read_beta": [], "write_fail": [], "read_fail": []}
        for v in SUPPLIES:
            excess, betas = points[v]
            settles = [excess["write_%s" % k] + PULSE_PS for k in WRITE_DIRECTIONS]
            curve["write_settle_ps"].append(max(settles) if all(map(math.isfinite, settles)) else None)
            curve["read_margin_mv"].append(-excess["read"])
            for k in WRITE_DIRECTIONS:
                curve["write_beta_%s" % k].append(betas["write_%s" % k])
            curve["read_beta"].append(betas["read"])
            curve["write_fail"].append(failure([betas["write_%s" % k] for k in WRITE_DIRECTIONS])[0])
            curve["read_fail"].append(failure([betas["read"]])[0])
            say("%.2f V: write beta %.2f (1) and %.2f (0) sigma, read beta %.2f sigma"
                % (v, betas["write_1"], betas["write_0"], betas["read"]))
        record.update(curve)

    record.update(runs=runner.count, processes=runner.processes)
    with open(os.path.join(env["SIGNOFF_DIR"], "model.json"), "w") as f:
        json.dump(record, f, indent=1)

    # Print the figures at the corner's supply
    if timed:
        print("read_access_model_ns = %.5g" % access_model)
        print("read_access_transistor_ns = %.5g" % access)
        print("read_access_error_pct = %.4g" % error_pct)
    floors = []
    if "read" in found:
        read_fail, read_floor = failure([found["read"]["beta"]])
        floors.append(("read", read_floor))
        print("read_margin_mv = %.5g" % -nominal["read"])
        print("read_linear_beta = %.4g" % found["read"]["linear_beta"])
        print("read_beta = %.4g" % found["read"]["beta"])
        print("read_fail_ppm = %.4g" % ppm(read_fail))
    if "write_1" in found:
        write_fail, write_floor = failure([found["write_%s" % k]["beta"] for k in WRITE_DIRECTIONS])
        floors.append(("write", write_floor))
        for k in WRITE_DIRECTIONS:
            print("write_settle_%s_ps = %.5g" % (k, nominal["write_%s" % k] + PULSE_PS))
            print("write_linear_beta_%s = %.4g" % (k, found["write_%s" % k]["linear_beta"]))
            print("write_beta_%s = %.4g" % (k, found["write_%s" % k]["beta"]))
        print("write_beta = %.4g" % min(found["write_%s" % k]["beta"] for k in WRITE_DIRECTIONS))
        print("write_fail_ppm = %.4g" % ppm(write_fail))
    for kind, floor in floors:
        if floor:
            say("%s failure beyond %.0f sigma: printed as the floor, < %.0e a cell a boundary"
                % (kind, model.FLOOR_SIGMA, model.FLOOR))
    if args.characterise and corner == ROW_CORNER["write"]:
        # Boundaries past the cap, or over 2 sigma past the floor, are not sampled
        sampled = [found["write_%s" % k]["sampled"] for k in WRITE_DIRECTIONS
                   if "sampled" in found["write_%s" % k]]
        if sampled:
            print("write_is_ppm = %.4g" % ppm(sum(s["estimate"] for s in sampled)))
            print("write_is_se_ppm = %.4g" % ppm(math.sqrt(sum(s["error"] ** 2 for s in sampled))))
        else:
            say("no write boundary lies within 2 sigma past the floor: none sampled")
    if args.characterise and corner == ROW_CORNER["read"]:
        sampled = found["read"].get("sampled")
        if sampled:
            print("read_is_ppm = %.4g" % ppm(sampled["estimate"]))
            print("read_is_se_ppm = %.4g" % ppm(sampled["error"]))
        else:
            say("the read boundary lies over 2 sigma past the floor: not sampled")
    if args.characterise:
        print("hold_margin_mv = %.5g" % record["hold_margin_mv"])
        print("hold_sigma_mv = %.4g" % record["hold_sigma_mv"])
    print("model_runs = %d" % runner.count)
    say("%d points in %d ngspice processes" % (runner.count, runner.processes))


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, OSError, KeyError, ValueError) as error:
        print("model: failed: %s" % error, file=sys.stderr)
        sys.exit(1)
