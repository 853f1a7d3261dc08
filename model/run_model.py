"""tonlatch model bench"""
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tonlatch_model as model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLIES = (1.4, 1.5, 1.65, 1.8, 1.95)
PULSE_PS = 2000.0
STEP_V = 0.01
WORKERS = 2

# Devices whose threshold moves each figure: (deck instance, cell, device)
WRITE_DEVICES = [("xd", "tl_bit", d) for d in
                 ("XMNW", "XMN1", "XMP1", "XMN2", "XMP2", "XMPF", "XMNF")]
READ_DEVICES = [("xb0", "tl_bit", "XMRA"), ("xb0", "tl_bit", "XMP3"),
                ("xrx", "tl_rx", "XMN1"), ("xrx", "tl_rx", "XMP1")]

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
def plan(env, cells):
    """Every run of the corner: (key, folder, deck text)."""
    listed = set(cells)
    jobs = []
    base = env["SIGNOFF_DIR"]
    for v in SUPPLIES:
        tag = "%.2fV" % v
        jobs.append((("slice", v, None), os.path.join(base, "slice", tag),
                     deck("model/read_slice.sp", v, {}, env, listed)))
        for figure, path, devices in (("write", "benches/write.sp", WRITE_DEVICES),
                                      ("readline", "benches/readline.sp", READ_DEVICES)):
            jobs.append(((figure, v, None), os.path.join(base, figure, tag),
                         deck(path, v, {}, env, listed)))
            for name, cell, device in devices:
                kit = cells[cell][device][0]
                shift = {(name, device): (kit, STEP_V)}
                jobs.append(((figure, v, (name, cell, device)),
                             os.path.join(base, figure, "%s_%s_%s" % (tag, name, device)),
                             deck(path, v, shift, env, listed)))
    # The whole macro's read access, the longest run, goes first
    vdd = float(env["SIGNOFF_VDD"])
    jobs.insert(0, (("access", vdd, None), os.path.join(base, "access"),
                    deck("benches/access.sp", vdd, {}, env, listed)))
    return jobs


def settled(figures, where):
    """A write run's settle time, or None where the cell did not flip in the pulse."""
    if figures.get("flipped") == 0 and "settle_ps" not in figures:
        return None
    return need(figures, ["settle_ps"], where)[0]


def sigma(results, figure, v, devices, cells, name):
    """Sigma of a figure from its sensitivities to each device's threshold. A write
    whose nominal cell does not flip has no sigma (None); a shifted one that does not
    flip counts as settling at the pulse's end, a bound on its sensitivity."""
    if figure == "write":
        nominal = settled(results[(figure, v, None)], "write")
        if nominal is None:
            return None, None
    else:
        nominal = need(results[(figure, v, None)], [name], figure)[0]
    pairs = []
    for device in devices:
        if figure == "write":
            shifted = settled(results[(figure, v, device)], "write")
            shifted = PULSE_PS if shifted is None else shifted
        else:
            shifted = need(results[(figure, v, device)], [name], figure)[0]
        kit, w, l = cells[device[1]][device[2]]
        pairs.append(((shifted - nominal) / STEP_V, model.sigma_vt(kit, w, l)))
    return nominal, model.sigma_from_sensitivities(pairs)


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                "SIGNOFF_CORNER"):
        if not env.get(key):
            raise model.ModelError("%s is not set" % key)
    corner, vdd = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
    cells = read_cells(env["SIGNOFF_NETLIST"])
    for cell in ("tl_bit", "tl_rx", "tl_row"):
        if cell not in cells:
            raise model.ModelError("the netlist holds no %s" % cell)

    # Run every deck, two at once
    jobs = plan(env, cells)
    say("%d runs at %s, %d at once" % (len(jobs), corner, WORKERS))
    results = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(simulate, (folder, text)): key for key, folder, text in jobs}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            key = futures[future]
            results[key] = future.result()
            say("run %d of %d done (%s at %.2f V)" % (count, len(jobs), key[0], key[1]))

    # Fit the stage laws
    stages = {}
    for stage in model.STAGES:
        delays = [need(results[("slice", v, None)], ["slice_%s_ns" % stage], "slice")[0]
                  for v in SUPPLIES]
        stages[stage] = model.fit_alpha_power(SUPPLIES, delays)
        say("stage %s: k %.4g, Vt %.3f V, alpha %.3f" % ((stage,) + stages[stage]))
    access_model = model.read_access(vdd, stages)
    access = need(results[("access", vdd, None)], ["read_access_ns"], "access")[0]
    error_pct = abs(access_model - access) / access * 100

    # Failure probability against supply
    curve = {"read_margin_mv": [], "read_sigma_mv": [], "read_fail": [],
             "write_settle_ps": [], "write_sigma_ps": [], "write_fail": [],
             "read_access_model_ns": [], "read_access_slice_ns": []}
    for v in SUPPLIES:
        margin, margin_sigma = sigma(results, "readline", v, READ_DEVICES, cells, "margin_mv")
        settle, settle_sigma = sigma(results, "write", v, WRITE_DEVICES, cells, "settle_ps")
        curve["read_margin_mv"].append(margin)
        curve["read_sigma_mv"].append(margin_sigma)
        curve["read_fail"].append(model.read_failure(margin, margin_sigma))
        curve["write_settle_ps"].append(settle)
        curve["write_sigma_ps"].append(settle_sigma)
        curve["write_fail"].append(1.0 if settle is None else
                                   model.write_failure(settle, settle_sigma, PULSE_PS))
        curve["read_access_model_ns"].append(model.read_access(v, stages))
        slice_ns = results[("slice", v, None)]
        curve["read_access_slice_ns"].append(
            slice_ns["slice_line_ns"] + slice_ns["slice_dec_ns"]
            + max(slice_ns["slice_rise_ns"] + slice_ns["slice_rx_rise_ns"],
                  slice_ns["slice_fall_ns"] + slice_ns["slice_rx_fall_ns"]))
        write = ("the nominal cell does not flip in the pulse" if settle is None else
                 "write settle %.0f ps, sigma %.1f ps" % (settle, settle_sigma))
        say("%.2f V: read margin %.1f mV, sigma %.2f mV; %s" % (v, margin, margin_sigma, write))
    at = SUPPLIES.index(vdd) if vdd in SUPPLIES else None
    if at is None:
        raise model.ModelError("the corner's supply %.3f V is not a model supply" % vdd)

    # Record the curves for the datasheet's plots
    record = {"corner": corner, "vdd": vdd, "supplies": list(SUPPLIES),
              "pulse_ps": PULSE_PS, "runs": len(jobs),
              "stages": {s: dict(zip(("k", "vt", "alpha"), stages[s])) for s in stages},
              "read_access_transistor_ns": access, "read_access_error_pct": error_pct,
              "sigma_samples": "none: sensitivities of nominal runs",
              "write_devices": [d[2] for d in WRITE_DEVICES],
              "read_devices": ["%s.%s" % (d[0], d[2]) for d in READ_DEVICES]}
    record.update(curve)
    with open(os.path.join(env["SIGNOFF_DIR"], "model.json"), "w") as f:
        json.dump(record, f, indent=1)

    # Figures at the corner's supply
    print("read_access_model_ns = %.5g" % access_model)
    print("read_access_transistor_ns = %.5g" % access)
    print("read_access_error_pct = %.4g" % error_pct)
    print("read_margin_mv = %.5g" % curve["read_margin_mv"][at])
    print("read_sigma_mv = %.4g" % curve["read_sigma_mv"][at])
    print("read_fail_ppm = %.4g" % (curve["read_fail"][at] * 1e6))
    if curve["write_settle_ps"][at] is not None:
        print("write_settle_ps = %.5g" % curve["write_settle_ps"][at])
        print("write_sigma_ps = %.4g" % curve["write_sigma_ps"][at])
    print("write_fail_ppm = %.4g" % (curve["write_fail"][at] * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, OSError, KeyError, ValueError) as error:
        print("model: failed: %s" % error, file=sys.stderr)
        sys.exit(1)
