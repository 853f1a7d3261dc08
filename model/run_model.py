"""tonlatch model bench"""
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
WORKERS = 3                   # runs at once where they do not depend on each other

# The corners of the rows model_write_fail and model_read_fail
ROW_CORNER = {"write": "ss_cold", "read": "fs_cold"}

# Devices whose threshold moves each figure: (deck instance, cell, device); the
# write's space is every device of the cell and its three drivers
WRITE_INSTANCES = (("xd", "tl_bit"), ("xwd", "tl_wdrv"), ("xdec", "tl_dec"), ("xwb", "tl_wwlb"))
WRITE_DIRECTIONS = ("1", "0")
READ_DEVICES = [("xb0", "tl_bit", "XMRA"), ("xb0", "tl_bit", "XMP3"),
                ("xrx", "tl_rx", "XMN1"), ("xrx", "tl_rx", "XMP1")]
HOLD_DEVICES = [("xc", "tl_bit", d) for d in
                ("XMN1", "XMP1", "XMN2", "XMP2", "XMPF", "XMNF")]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def say(text):
    print("model: " + text, flush=True)


# Cells from the netlist
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    """A SPICE number with its scale suffix (650000u is 0.65)."""
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnumk]?)$", text.lower())
    if not match:
        raise model.ModelError("cannot read the number %r" % text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_cells(netlist):
    """Subcircuit names of the netlist, and each device's model, W and L by cell."""
    cells, current = {}, None
    with open(netlist) as f:
        for line in f:
            match = SUBCKT.match(line)
            if match:
                current = match.group(1).lower()
                cells[current] = {}
            elif line.lower().startswith(".ends"):
                current = None
            elif current and line[:1] in "Xx":
                words = line.split()
                sizes = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
                if "w" in sizes and "l" in sizes:
                    cells[current][words[0].upper()] = (
                        words[5], spice_number(sizes["w"]), spice_number(sizes["l"]))
    return cells


# Deck assembly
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


def deck(path, vdd, shifts, env, listed):
    """A run deck: title, corner header at vdd, the netlist, the deck's body, and an
    alter of each shifted device's delvto ahead of its analyses."""
    body = expand(path, listed)
    control = [i for i, l in enumerate(body) if l.strip().lower() == ".control"]
    if not body or len(control) != 1:
        raise model.ModelError("%s: needs a title and one .control section" % path)
    lines = body[:1] + header_at(env["SIGNOFF_HEADER"], vdd).splitlines()
    lines.append(".include %s" % env["SIGNOFF_NETLIST"])
    at = control[0] + 1
    alters = []
    for name, device in shifts:
        vector = "@m.%s.%s.m%s[delvto]" % (name, device.lower(), shifts[(name, device)][0])
        alters += ["let shifted = %s + %g" % (vector, shifts[(name, device)][1]),
                   "alter %s = shifted" % vector]
    return "\n".join(lines + body[1:at] + alters + body[at:]) + "\n"


def simulate(job):
    """Run one deck in its own folder; its figures, or an error."""
    folder, text = job
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    if code != 0:
        raise model.ModelError("%s: ngspice exited %d" % (folder, code))
    return read_figures(os.path.join(folder, "run.log"))


def read_figures(log):
    """Every "name = number" line of a run's log."""
    figures = {}
    with open(log) as f:
        for line in f:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, where):
    missing = [n for n in names if n not in figures or not math.isfinite(figures[n])]
    if missing:
        raise model.ModelError("%s printed no %s" % (where, ", ".join(missing)))
    return [figures[n] for n in names]


# Runs
class Runner:
    """Runs decks in numbered folders under SIGNOFF_DIR and keeps count."""

    def __init__(self, env, cells):
        self.env = env
        self.cells = cells
        self.listed = set(cells)
        self.count = 0
        self.lock = threading.Lock()

    def run(self, bench, vdd, shifts=None, what=""):
        with self.lock:
            self.count += 1
            number = self.count
        path = {"write": "benches/write.sp", "readline": "benches/readline.sp",
                "hold": "benches/hold.sp", "slice": "model/read_slice.sp",
                "access": "benches/access.sp"}[bench]
        folder = os.path.join(self.env["SIGNOFF_DIR"], bench, "%04d" % number)
        text = deck(path, vdd, shifts or {}, self.env, self.listed)
        figures = simulate((folder, text))
        say("run %d: %s at %.2f V%s" % (number, bench, vdd, (", " + what) if what else ""))
        return figures


def at_once(calls):
    """Results of independent calls, WORKERS at a time, in the calls' order."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda call: call(), calls))


class Space:
    """Normalised threshold space: one coordinate a device, u = dVt / sigma_Vt."""

    def __init__(self, devices, cells):
        self.devices = devices
        self.sigmas = []
        for name, cell, device in devices:
            kit, w, l = cells[cell][device]
            self.sigmas.append((kit, model.sigma_vt(kit, w, l)))

    def shifts(self, point):
        return {(name, device): (kit, u * sigma)
                for (name, _cell, device), (kit, sigma), u in zip(self.devices, self.sigmas, point)
                if u != 0}

    def names(self):
        return ["%s.%s" % (name, device) for name, _cell, device in self.devices]


def write_space(cells):
    devices = []
    for name, cell in WRITE_INSTANCES:
        if cell not in cells:
            raise model.ModelError("the netlist holds no %s" % cell)
        devices += [(name, cell, device) for device in sorted(cells[cell])]
    return Space(devices, cells)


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


def read_excess(figures):
    return -need(figures, ["margin_mv"], "readline")[0]


class Figure:
    """One failure figure: its bench, its space and its excess from a run."""

    def __init__(self, name, bench, space, excess, runner):
        self.name = name
        self.bench = bench
        self.space = space
        self.excess = excess
        self.runner = runner

    def at(self, vdd, point, what):
        figures = self.runner.run(self.bench, vdd, self.space.shifts(point), what)
        return figures, self.excess(figures)


def sensitivities(runner, bench, space, vdd, excesses):
    """Nominal excesses and their gradient per sigma, one run a device. excesses maps
    a run's figures to {direction: excess}."""
    nominal = excesses(runner.run(bench, vdd, {}, "nominal"))
    for key, value in nominal.items():
        if not math.isfinite(value):
            raise model.ModelError("%s %s fails at the nominal point at %.2f V" % (bench, key, vdd))
    gradient = {key: [] for key in nominal}

    def shifted_run(n, name):
        point = [0.0] * len(space.devices)
        point[n] = NOMINAL_STEP
        return excesses(runner.run(bench, vdd, space.shifts(point), "%s +%.2g sigma" % (name, NOMINAL_STEP)))

    runs = at_once([lambda n=n, name=name: shifted_run(n, name) for n, name in enumerate(space.names())])
    for shifted in runs:
        for key in nominal:
            # a shifted run that fails counts as reaching the boundary, a bound
            value = shifted[key] if math.isfinite(shifted[key]) else 0.0
            gradient[key].append((value - nominal[key]) / NOMINAL_STEP)
    return nominal, gradient


def line_search(figure, vdd, direction, nominal, guess, tolerance):
    """beta along a unit direction from a first guess, the passing end of the final
    bracket as the boundary point, and the bracket's middle as the sampling shift."""
    def excess(t):
        return figure.at(vdd, [t * d for d in direction], "%s at %.3f sigma" % (figure.name, t))[1]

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

        def stepped(n):
            point = list(base)
            point[n] += -BOUNDARY_STEP if gradient[n] > 0 else BOUNDARY_STEP
            return figure.at(vdd, point, "%s gradient, %s" % (figure.name, figure.space.names()[n]))[1]

        for n, e in zip(active, at_once([lambda n=n: stepped(n) for n in active])):
            if not math.isfinite(e):
                raise model.ModelError("%s: a step toward the passing side failed at the boundary"
                                       % figure.name)
            local[n] = (e - e_base) / (-BOUNDARY_STEP if gradient[n] > 0 else BOUNDARY_STEP)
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
    excesses = at_once([lambda i=i, x=x: figure.at(vdd, x, "%s sample %d of %d" % (figure.name, i + 1, count))[1]
                        for i, x in enumerate(points)])
    outcomes = [(e >= 0, model.shifted_weight(x, shift)) for x, e in zip(points, excesses)]
    estimate, error = model.importance_estimate(outcomes)
    return {"estimate": estimate, "error": error, "samples": count, "seed": seed,
            "failed": sum(1 for failed, _ in outcomes if failed)}


def hold_figure(runner, vdd, cells):
    """Hold margin and its linear sigma at vdd."""
    calls = [lambda: runner.run("hold", vdd, {}, "nominal")]
    for name, cell, device in HOLD_DEVICES:
        kit = cells[cell][device][0]
        calls.append(lambda name=name, device=device, kit=kit:
                     runner.run("hold", vdd, {(name, device): (kit, STEP_V)}, "%s.%s" % (name, device)))
    runs = [need(figures, ["hnm_mv"], "hold")[0] for figures in at_once(calls)]
    nominal = runs[0]
    pairs = []
    for (name, cell, device), shifted in zip(HOLD_DEVICES, runs[1:]):
        kit, w, l = cells[cell][device]
        pairs.append(((shifted - nominal) / STEP_V, model.sigma_vt(kit, w, l)))
    return nominal, model.sigma_from_sensitivities(pairs)


def slice_access(figures):
    """The slice's own read access: line, decoder, then the slower read-line direction."""
    line, dec, rise, rx_rise, fall, rx_fall = need(
        figures, ["slice_%s_ns" % s for s in model.STAGES], "slice")
    return line + dec + max(rise + rx_rise, fall + rx_fall)


def failure(betas):
    """Failure probability of the boundaries added, and whether every one is the floor."""
    terms = [model.failure_from_beta(b) for b in betas]
    return sum(p for p, _ in terms), all(floor for _, floor in terms)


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


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                "SIGNOFF_CORNER"):
        if not env.get(key):
            raise model.ModelError("%s is not set" % key)
    corner, vdd = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
    if vdd not in SUPPLIES:
        raise model.ModelError("the corner's supply %.3f V is not a model supply" % vdd)
    cells = read_cells(env["SIGNOFF_NETLIST"])
    for cell in ("tl_bit", "tl_rx", "tl_row"):
        if cell not in cells:
            raise model.ModelError("the netlist holds no %s" % cell)
    runner = Runner(env, cells)
    say("corner %s at %.2f V, up to %d runs at once" % (corner, vdd, WORKERS))

    # Time the whole macro's read access beside the read slice
    first = at_once([lambda: runner.run("access", vdd, {}, "whole macro")]
                    + [lambda v=v: runner.run("slice", v, {}, "read slice") for v in SUPPLIES])
    access = need(first[0], ["read_access_ns"], "access")[0]
    slices = dict(zip(SUPPLIES, first[1:]))

    # Fit the stage laws from the read slice
    stages = {}
    for stage in model.STAGES:
        delays = [need(slices[v], ["slice_%s_ns" % stage], "slice")[0] for v in SUPPLIES]
        stages[stage] = model.fit_alpha_power(SUPPLIES, delays)
        say("stage %s: k %.4g, Vt %.3f V, alpha %.3f" % ((stage,) + stages[stage]))
    access_model = model.read_access(vdd, stages)
    error_pct = abs(access_model - access) / access * 100

    # Take the hold margin and its sigma
    hold, hold_sigma = hold_figure(runner, vdd, cells)
    say("hold margin %.1f mV, sigma %.2f mV" % (hold, hold_sigma))

    # Take the write's and the read's sensitivities at the nominal point
    wspace = write_space(cells)
    rspace = Space(READ_DEVICES, cells)
    figures = {"write_%s" % k: Figure("write %s" % k, "write", wspace,
                                      lambda f, k=k: write_excess(f, k), runner)
               for k in WRITE_DIRECTIONS}
    figures["read"] = Figure("read", "readline", rspace, read_excess, runner)
    w_nominal, w_gradient = sensitivities(
        runner, "write", wspace, vdd, lambda f: {"write_%s" % k: write_excess(f, k) for k in WRITE_DIRECTIONS})
    r_nominal, r_gradient = sensitivities(runner, "readline", rspace, vdd, lambda f: {"read": read_excess(f)})
    nominal = dict(w_nominal, **r_nominal)
    gradient = dict(w_gradient, **r_gradient)

    # Find each boundary; refine and sample at the failure row's corner
    found = {}
    for key, figure in figures.items():
        kind = key.split("_")[0]
        linear = linear_guess(nominal[key], gradient[key])
        direction = model.unit(gradient[key])
        result = line_search(figure, vdd, direction, nominal[key], linear, TOLERANCE)
        say("%s: linear %.2f sigma, on the sensitivity direction %.2f sigma (%d runs)"
            % (figure.name, linear, result["beta"], result["runs"]))
        if corner == ROW_CORNER[kind]:
            result = refine(figure, vdd, nominal[key], gradient[key], result)
            say("%s: refined %s sigma" % (figure.name, " -> ".join("%.3f" % b for b in result["history"])))
            if not result["beyond_cap"]:
                result["sampled"] = sample(figure, vdd, result["shift"], SEEDS[key])
                say("%s: importance sampling %.3g, standard error %.2g (%d of %d failed), Q(beta) %.3g"
                    % (figure.name, result["sampled"]["estimate"], result["sampled"]["error"],
                       result["sampled"]["failed"], SAMPLES, model.tail(result["beta"])))
        if result["beyond_cap"]:
            say("%s: nothing fails within %.0f sigma; its beta prints as that bound" % (figure.name, CAP))
        result["linear_beta"] = linear
        found[key] = result

    # Take the curve against supply on each final direction
    curve = {"read_access_model_ns": [], "read_access_slice_ns": [], "write_settle_ps": [],
             "read_margin_mv": [], "write_beta_1": [], "write_beta_0": [], "read_beta": [],
             "write_fail": [], "read_fail": []}
    def supply_point(v):
        write_run = runner.run("write", v, {}, "nominal")
        excess = {"write_%s" % k: write_excess(write_run, k) for k in WRITE_DIRECTIONS}
        excess["read"] = read_excess(runner.run("readline", v, {}, "nominal"))
        betas = {}
        for key, figure in figures.items():
            guess = linear_guess(excess[key], gradient[key]) if math.isfinite(excess[key]) else CAP
            betas[key] = line_search(figure, v, found[key]["direction"], excess[key], guess,
                                     CURVE_TOLERANCE)["beta"]
        return excess, betas

    others = [v for v in SUPPLIES if v != vdd]
    points = dict(zip(others, at_once([lambda v=v: supply_point(v) for v in others])))
    points[vdd] = (nominal, {key: found[key]["beta"] for key in found})
    for v in SUPPLIES:
        excess, betas = points[v]
        settles = [excess["write_%s" % k] + PULSE_PS for k in WRITE_DIRECTIONS]
        curve["write_settle_ps"].append(max(settles) if all(map(math.isfinite, settles)) else None)
        curve["read_margin_mv"].append(-excess["read"])
        for key in betas:
            curve[key.replace("write_", "write_beta_") if key.startswith("write") else "read_beta"].append(
                betas[key])
        curve["write_fail"].append(failure([betas["write_%s" % k] for k in WRITE_DIRECTIONS])[0])
        curve["read_fail"].append(failure([betas["read"]])[0])
        curve["read_access_model_ns"].append(model.read_access(v, stages))
        curve["read_access_slice_ns"].append(slice_access(slices[v]))
        say("%.2f V: write beta %.2f (1) and %.2f (0) sigma, read beta %.2f sigma"
            % (v, betas["write_1"], betas["write_0"], betas["read"]))

    # Record the model for the datasheet's plots
    spaces = {"write_1": wspace, "write_0": wspace, "read": rspace}
    record = {"corner": corner, "vdd": vdd, "supplies": list(SUPPLIES), "pulse_ps": PULSE_PS,
              "runs": runner.count, "cap_sigma": CAP, "floor": model.FLOOR,
              "stages": {s: dict(zip(("k", "vt", "alpha"), stages[s])) for s in stages},
              "read_access_transistor_ns": access, "read_access_error_pct": error_pct,
              "hold_margin_mv": hold, "hold_sigma_mv": hold_sigma,
              # linear sigmas at the corner's supply, for the comparison with samples
              "read_sigma_mv": model.norm(gradient["read"]),
              "write_sigma_ps": model.norm(gradient[max(("write_%s" % k for k in WRITE_DIRECTIONS),
                                                        key=lambda key: nominal[key])]),
              "hold_devices": [d[2] for d in HOLD_DEVICES],
              "write_devices": wspace.names(), "read_devices": rspace.names(),
              "boundaries": {key: direction_record(spaces[key], found[key]) for key in found}}
    record.update(curve)
    with open(os.path.join(env["SIGNOFF_DIR"], "model.json"), "w") as f:
        json.dump(record, f, indent=1)

    # Print the figures at the corner's supply
    write_fail, write_floor = failure([found["write_%s" % k]["beta"] for k in WRITE_DIRECTIONS])
    read_fail, read_floor = failure([found["read"]["beta"]])
    print("read_access_model_ns = %.5g" % access_model)
    print("read_access_transistor_ns = %.5g" % access)
    print("read_access_error_pct = %.4g" % error_pct)
    print("read_margin_mv = %.5g" % -nominal["read"])
    print("read_linear_beta = %.4g" % found["read"]["linear_beta"])
    print("read_beta = %.4g" % found["read"]["beta"])
    print("read_fail_ppm = %.4g" % ppm(read_fail))
    for k in WRITE_DIRECTIONS:
        print("write_settle_%s_ps = %.5g" % (k, nominal["write_%s" % k] + PULSE_PS))
        print("write_linear_beta_%s = %.4g" % (k, found["write_%s" % k]["linear_beta"]))
        print("write_beta_%s = %.4g" % (k, found["write_%s" % k]["beta"]))
    print("write_beta = %.4g" % min(found["write_%s" % k]["beta"] for k in WRITE_DIRECTIONS))
    print("write_fail_ppm = %.4g" % ppm(write_fail))
    for kind, floor in (("write", write_floor), ("read", read_floor)):
        if floor:
            say("%s failure beyond %.0f sigma: printed as the floor, < %.0e a cell a boundary"
                % (kind, model.FLOOR_SIGMA, model.FLOOR))
    if corner == ROW_CORNER["write"]:
        # A direction with nothing failing within the cap has no boundary to sample
        sampled = [found["write_%s" % k].get("sampled") for k in WRITE_DIRECTIONS
                   if not found["write_%s" % k]["beyond_cap"]]
        if not sampled:
            raise model.ModelError("no write boundary at the row's corner was sampled")
        print("write_is_ppm = %.4g" % ppm(sum(s["estimate"] for s in sampled)))
        print("write_is_se_ppm = %.4g" % ppm(math.sqrt(sum(s["error"] ** 2 for s in sampled))))
    if corner == ROW_CORNER["read"]:
        sampled = found["read"].get("sampled")
        if sampled is None:
            raise model.ModelError("the read boundary at the row's corner was not sampled: "
                                   "nothing fails within %.0f sigma" % CAP)
        print("read_is_ppm = %.4g" % ppm(sampled["estimate"]))
        print("read_is_se_ppm = %.4g" % ppm(sampled["error"]))
    print("hold_margin_mv = %.5g" % hold)
    print("hold_sigma_mv = %.4g" % hold_sigma)
    print("model_runs = %d" % runner.count)


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, OSError, KeyError, ValueError) as error:
        print("model: failed: %s" % error, file=sys.stderr)
        sys.exit(1)
