#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "tonlatch.limits.toml")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "fs_cold"]
COLOURS = {"tt": "#222222", "ss_cold": "#1f5fbf", "ss_hot": "#c0392b", "ff_hot": "#e67e22", "fs_cold": "#27ae60"}
MARKERS = {"tt": "o", "ss_cold": "s", "ss_hot": "D", "ff_hot": "^", "fs_cold": "v"}

# Butterfly curves as the hold deck's wrdata lines name them
BUTTERFLY = {"a": "butterfly_a.txt", "b_high": "butterfly_b_wbl_high.txt", "b_low": "butterfly_b_wbl_low.txt"}
READLINE_SAMPLES = 200
READLINE_LIMIT_MV = 120.0
Z_BOTTOM, Z_TOP = -2.0, 26.0
MODEL_KEYS = ["corner", "vdd", "supplies", "read_access_model_ns", "read_fail", "write_fail"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


def say(text):
    print("plots: " + text, flush=True)


def read_text(path):
    if not os.path.isfile(path):
        raise InputError("%s is missing" % path)
    with open(path) as stream:
        return stream.read()


def corner_supplies(limits=LIMITS):
    with open(limits, "rb") as stream:
        config = tomllib.load(stream)
    return {corner["name"]: float(corner["vdd"]) for corner in config["corner"]}


def printed_figure(text, name, path):
    """The last value that a log prints as 'name = number'."""
    found = re.findall(r"^%s = (%s)\s*$" % (re.escape(name), NUMBER), text, re.MULTILINE)
    if not found:
        raise InputError("%s prints no %s" % (path, name))
    return float(found[-1])


# ---- hold butterfly

def read_curve(path):
    """Storage nodes (S, SB) of one wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise InputError("%s is empty" % path)
    header = lines[0]
    if "v(xc.s)" not in header or "v(xc.sb)" not in header:
        raise InputError("%s has no v(xc.s) and v(xc.sb) columns (header %r)" % (path, " ".join(header)))
    s_column, sb_column = header.index("v(xc.s)"), header.index("v(xc.sb)")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != len(header):
                raise ValueError
            rows.append((float(fields[s_column]), float(fields[sb_column])))
        except ValueError:
            raise InputError("%s line %d is garbled: %r" % (path, number, " ".join(fields)))
    if len(rows) < 10:
        raise InputError("%s holds %d points, too few for a curve" % (path, len(rows)))
    return np.array(rows)


def lobe_squares(curve_a, curve_b_high, curve_b_low, step=1e-3):
    """Largest square in each lobe of a butterfly (Seevinck), in V.

    curve_a is SB against S with S forced, curve_b_* is S against SB with SB forced, each
    an array of (S, SB) rows. Rotated by 45 degrees (u = (S - SB)/sqrt 2, v = (S + SB)/sqrt 2)
    each curve is a single-valued v(u), and a square between two curves has its diagonal
    along v. Returns (lobe storing 0, lobe storing 1), each (side, lower-left corner,
    upper-right corner), as the hold deck computes its margin.
    """
    def rotated(curve):
        u = (curve[:, 0] - curve[:, 1]) / math.sqrt(2)
        v = (curve[:, 0] + curve[:, 1]) / math.sqrt(2)
        order = np.argsort(u, kind="stable")
        return u[order], v[order]

    ua, va = rotated(curve_a)
    uh, vh = rotated(curve_b_high)
    ul, vl = rotated(curve_b_low)
    low = max(ua[0], uh[0], ul[0])
    high = min(ua[-1], uh[-1], ul[-1])
    if high <= low:
        raise InputError("the butterfly's curves share no range")
    grid = low + np.arange(int((high - low) / step) + 1) * step
    a = np.interp(grid, ua, va)

    def square(index, v_top, v_bottom):
        u = grid[index]
        corner_low = ((u + v_bottom) / math.sqrt(2), (v_bottom - u) / math.sqrt(2))
        corner_high = ((u + v_top) / math.sqrt(2), (v_top - u) / math.sqrt(2))
        return (v_top - v_bottom) / math.sqrt(2), corner_low, corner_high

    # Lobe storing 0: curve A above curve B (WBL high)
    b = np.interp(grid, uh, vh)
    i = int(np.argmax(a - b))
    lobe0 = square(i, a[i], b[i])

    # Lobe storing 1: curve A below curve B (WBL low)
    b = np.interp(grid, ul, vl)
    i = int(np.argmin(a - b))
    lobe1 = square(i, b[i], a[i])
    return lobe0, lobe1


def hold_deck(run):
    """The nominal ss_cold hold deck of a signoff run folder (spec/hold/ss_cold/run.sp)."""
    for folder in (os.path.join(run, "spec", "hold", "ss_cold"), os.path.join(run, "hold", "ss_cold"), run):
        if os.path.isfile(os.path.join(folder, "run.sp")):
            return folder
    raise InputError("%s holds no nominal hold run (spec/hold/ss_cold/run.sp); run signoff sim "
                     "signoff/tonlatch.toml hold --corner ss_cold --samples 0" % run)


def curve_deck(text):
    """The hold deck with a wrdata line after each of its three dc sweeps."""
    lines = text.splitlines()
    sweeps = [i for i, line in enumerate(lines) if line.strip().lower().startswith("dc ")]
    control = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(sweeps) != 3 or len(control) != 1:
        raise InputError("the hold deck has %d dc sweeps and %d .control lines, not 3 and 1"
                         % (len(sweeps), len(control)))
    for index, name in reversed(list(zip(sweeps, [BUTTERFLY["a"], BUTTERFLY["b_high"], BUTTERFLY["b_low"]]))):
        lines.insert(index + 1, "wrdata %s v(xc.s) v(xc.sb)" % name)
    lines[control[0] + 1:control[0] + 1] = ["set wr_singlescale", "set wr_vecnames"]
    return "\n".join(lines) + "\n"


def run_curves(run, folder):
    """Copy the run's hold deck into folder with wrdata lines, and run it in ngspice."""
    source = hold_deck(run)
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(source):
        if name.endswith(".spice"):
            shutil.copy(os.path.join(source, name), folder)
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(curve_deck(read_text(os.path.join(source, "run.sp"))))
    say("butterfly: running the hold deck of %s in %s" % (source, folder))
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if code != 0:
        raise InputError("ngspice exited %d on %s/run.sp" % (code, folder))
    return folder


def plot_butterfly(run, out, work):
    folder = run_curves(run, work)
    say("butterfly: reading %s" % folder)
    curves = {key: read_curve(os.path.join(folder, name)) for key, name in BUTTERFLY.items()}
    lobe0, lobe1 = lobe_squares(curves["a"], curves["b_high"], curves["b_low"])
    margin_mv = 1000 * min(lobe0[0], lobe1[0])
    say("butterfly: lobe storing 0 %.1f mV, lobe storing 1 %.1f mV" % (1000 * lobe0[0], 1000 * lobe1[0]))

    # Check against the deck's own figure
    log = os.path.join(folder, "run.log")
    deck_mv = printed_figure(read_text(log), "hnm_mv", log)
    if abs(deck_mv - margin_mv) > 2.0:
        raise InputError("butterfly: squares give %.1f mV, the deck printed hnm_mv = %.1f mV" % (margin_mv, deck_mv))
    say("butterfly: hold margin %.1f mV (the deck printed %.2f mV)" % (margin_mv, deck_mv))

    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    axes.plot(curves["a"][:, 0], curves["a"][:, 1], color="#1f5fbf", label="SB(S), S forced")
    axes.plot(curves["b_high"][:, 0], curves["b_high"][:, 1], color="#c0392b", label="S(SB), SB forced, WBL high")
    axes.plot(curves["b_low"][:, 0], curves["b_low"][:, 1], color="#c0392b", linestyle="--",
              label="S(SB), SB forced, WBL low")
    for side, corner_low, corner_high in (lobe0, lobe1):
        axes.add_patch(plt.Rectangle(corner_low, side, side, fill=False, color="#555555", linewidth=1))
        axes.text(corner_low[0] + side / 2, corner_low[1] + side / 2, "%.0f mV" % (1000 * side), fontsize=8,
                  ha="center", va="center")
    axes.set_xlabel("S (V)")
    axes.set_ylabel("SB (V)")
    axes.set_aspect("equal")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("Hold butterfly, ss_cold, nominal: %.0f mV" % margin_mv, fontsize=9)
    save(figure, out)


# ---- read-line margin

def read_samples(folder, corner="ss_cold", samples=READLINE_SAMPLES, figure="margin_mv"):
    """figure of every sample run folder (CORNER_sample_N/run.log) under folder."""
    names = os.listdir(folder) if os.path.isdir(folder) else []
    pattern = re.compile(r"^%s_sample_(\d+)$" % re.escape(corner))
    found = sorted(int(m.group(1)) for m in map(pattern.match, names) if m)
    missing = sorted(set(range(1, samples + 1)) - set(found))
    if missing:
        raise InputError("%s: %d of %d sample runs at %s are missing (first: %d)"
                         % (folder, len(missing), samples, corner, missing[0]))
    values = []
    for n in range(1, samples + 1):
        log = os.path.join(folder, "%s_sample_%d" % (corner, n), "run.log")
        values.append(printed_figure(read_text(log), figure, log))
    return np.array(values)


def read_margins(folder, corner="ss_cold", samples=READLINE_SAMPLES):
    """margin_mv of every readline sample run."""
    return read_samples(folder, corner, samples, "margin_mv")


def margin_statistics(margins):
    """Mean, sigma (over n - 1, as signoff's sigma rows) and mean - 5 sigma."""
    mean, sigma = float(np.mean(margins)), float(np.std(margins, ddof=1))
    return mean, sigma, mean - 5 * sigma


def readline_folder(run):
    for folder in (os.path.join(run, "spec", "readline"), os.path.join(run, "readline"), run):
        if os.path.isdir(folder) and any(name.endswith("_sample_1") for name in os.listdir(folder)):
            return folder
    raise InputError("%s holds no readline sample runs (spec/readline/CORNER_sample_N)" % run)


def plot_readline(run, out):
    folder = readline_folder(run)
    say("readline: reading %d samples from %s" % (READLINE_SAMPLES, folder))
    margins = read_margins(folder)
    mean, sigma, bound = margin_statistics(margins)
    say("readline: mean %.2f mV, sigma %.2f mV, mean - 5 sigma %.1f mV, limit %.0f mV"
        % (mean, sigma, bound, READLINE_LIMIT_MV))

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.hist(margins, bins=25, color="#1f5fbf", edgecolor="white", linewidth=0.4)
    axes.axvline(bound, color="#c0392b", label="mean - 5 sigma, %.0f mV" % bound)
    axes.axvline(READLINE_LIMIT_MV, color="#222222", linestyle="--", label="limit, %.0f mV" % READLINE_LIMIT_MV)
    axes.set_xlim(0, max(margins) + 20)
    axes.set_xlabel("read-line high minus receiver trip (mV)")
    axes.set_ylabel("samples")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Read-line margin, ss_cold, %d samples: mean %.1f, sigma %.2f mV"
                   % (len(margins), mean, sigma), fontsize=9)
    save(figure, out)


# ---- model sigma against the sampled rows

# bench, figure in its sample logs, model.json keys of mean and sigma, unit, corners
SIGMAS = [("hold", "hnm_mv", "hold_margin_mv", "hold_sigma_mv", "mV", ["ss_cold", "ss_hot"]),
          ("readline", "margin_mv", "read_margin_mv", "read_sigma_mv", "mV", ["ss_cold"]),
          ("write", "settle_ps", "write_settle_ps", "write_sigma_ps", "ps", ["ss_cold", "ss_hot"])]


def model_at_supply(model, key):
    """A model figure at the corner's own supply (a list over supplies, or one value)."""
    value = model[key]
    if isinstance(value, list):
        if model["vdd"] not in model["supplies"]:
            raise InputError("model at %s: supply %s is not a model supply" % (model["corner"], model["vdd"]))
        value = value[model["supplies"].index(model["vdd"])]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise InputError("model at %s: %s is not a number" % (model["corner"], key))
    return float(value)


def compare_sigmas(runs, model_folder, samples=READLINE_SAMPLES):
    """Rows (bench, corner, unit, sampled mean, sampled sigma, model mean, model sigma),
    each bench from the first of the run folders that holds it."""
    runs = [runs] if isinstance(runs, str) else runs
    rows = []
    for bench, figure, mean_key, sigma_key, unit, corners in SIGMAS:
        held = [run for run in runs if os.path.isdir(os.path.join(run, "spec", bench))]
        if not held:
            raise InputError("no run folder of %s holds spec/%s" % (", ".join(runs), bench))
        folder = os.path.join(held[0], "spec", bench)
        models = read_model(model_folder, corners)
        for corner in corners:
            mean, sigma, _ = margin_statistics(read_samples(folder, corner, samples, figure))
            for key in (mean_key, sigma_key):
                if key not in models[corner]:
                    raise InputError("%s/%s/model.json lacks %s" % (model_folder, corner, key))
            rows.append((bench, corner, unit, mean, sigma, model_at_supply(models[corner], mean_key),
                         model_at_supply(models[corner], sigma_key)))
    return rows


def print_sigmas(runs, model_folder):
    say("sigmas: %s against %s" % (", ".join(runs), model_folder))
    for bench, corner, unit, mean, sigma, model_mean, model_sigma in compare_sigmas(runs, model_folder):
        say("sigmas: %s %s: %d samples mean %.2f %s sigma %.2f %s; model mean %.2f %s sigma %.2f %s (%+.0f %%)"
            % (bench, corner, READLINE_SAMPLES, mean, unit, sigma, unit, model_mean, unit, model_sigma, unit,
               100 * (model_sigma - sigma) / sigma))


# ---- read access and failure probability against supply

def read_access_points(run, corners=CORNERS):
    """read_access (ns) and its netlist label for each corner, from signoff's values.csv."""
    path = run
    if os.path.isdir(run):
        path = next((p for p in (os.path.join(run, "spec", "values.csv"), os.path.join(run, "values.csv"))
                     if os.path.isfile(p)), os.path.join(run, "spec", "values.csv"))
    text = read_text(path)
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise InputError("%s is not signoff's values.csv (row, where, value)" % path)
    points = {}
    for row in rows:
        if row["row"] == "read_access" and row["where"] in corners:
            try:
                points[row["where"]] = (float(row["value"]), row.get("netlist", ""))
            except ValueError:
                raise InputError("%s: read_access at %s is garbled: %r" % (path, row["where"], row["value"]))
    missing = [corner for corner in corners if corner not in points]
    if missing:
        raise InputError("%s has no read_access at %s; run signoff sim signoff/tonlatch.toml access --corner %s"
                         % (path, ", ".join(missing), ",".join(corners)))
    return points


def row_is_extracted(run):
    """True where the run's tl_row netlist is the extraction."""
    path = os.path.join(run, "netlists", "tl_row.spice") if os.path.isdir(run) else ""
    if not os.path.isfile(path):
        return False
    with open(path) as stream:
        return "extracted" in stream.readline()


def read_model(folder, corners=CORNERS):
    """Each corner's model.json (folder/CORNER/model.json), checked."""
    if not os.path.isdir(folder):
        raise InputError("model folder %s is missing" % folder)
    models = {}
    for corner in corners:
        path = os.path.join(folder, corner, "model.json")
        try:
            model = json.loads(read_text(path))
        except json.JSONDecodeError as error:
            raise InputError("%s is garbled: %s" % (path, error))
        if not isinstance(model, dict):
            raise InputError("%s is not a JSON object" % path)
        absent = [key for key in MODEL_KEYS if key not in model]
        if absent:
            raise InputError("%s lacks %s" % (path, ", ".join(absent)))
        if model["corner"] != corner:
            raise InputError("%s names corner %r" % (path, model["corner"]))
        supplies = model["supplies"]
        if not isinstance(supplies, list) or len(supplies) < 2:
            raise InputError("%s: supplies must be a list of two or more" % path)
        for key in MODEL_KEYS[2:]:
            values = model[key]
            if not isinstance(values, list) or len(values) != len(supplies):
                raise InputError("%s: %s must hold one value a supply (%d)" % (path, key, len(supplies)))
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       for value in values):
                raise InputError("%s: %s holds a value that is not a number" % (path, key))
        if any(b <= a for a, b in zip(supplies, supplies[1:])):
            raise InputError("%s: supplies must rise" % path)
        if any(value <= 0 for value in model["read_access_model_ns"]):
            raise InputError("%s: read_access_model_ns must be positive" % path)
        for key in ("read_fail", "write_fail"):
            if any(value < 0 or value > 1 for value in model[key]):
                raise InputError("%s: %s must be probabilities (0 to 1)" % (path, key))
        models[corner] = model
    return models


def plot_access(run, model_folder, out):
    say("access: reading %s" % run)
    points = read_access_points(run)
    supplies = corner_supplies()
    models = read_model(model_folder) if model_folder else None
    extracted = row_is_extracted(run)

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner in CORNERS:
        access, _ = points[corner]
        say("access: %s at %.2f V: %.3f ns (transistors)" % (corner, supplies[corner], access))
        axes.plot([supplies[corner]], [access], linestyle="none", marker=MARKERS[corner], color=COLOURS[corner],
                  label="%s, transistors" % corner)
        if models:
            model = models[corner]
            axes.plot(model["supplies"], model["read_access_model_ns"], color=COLOURS[corner], linewidth=1)
    axes.axhline(5.0, color="#222222", linestyle="--", linewidth=1, label="limit at 1.5 V, ss")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_xlim(1.35, 2.0)
    axes.set_ylim(0, 6)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center right", ncol=2)
    source = "row extracted" if extracted else "netlist: %s" % points["tt"][1]
    lines = "model lines" if models else "no model lines"
    axes.set_title("Read access against supply (%s; %s)" % (source, lines), fontsize=9)
    save(figure, out)


def tail_inverse(p):
    """z with Q(z) = p, by bisection."""
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def betas(model):
    """Read and write beta in sigma at each supply; the write's is the nearer of its two
    directions' boundaries."""
    where = "model at %s" % model.get("corner")
    n = len(model["supplies"])

    def numbers(key):
        values = model.get(key)
        if not isinstance(values, list) or len(values) != n:
            raise InputError("%s: %s must hold one value a supply" % (where, key))
        for value in values:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise InputError("%s: %s holds a value that is not a number" % (where, key))
        return values

    read = list(numbers("read_beta"))
    write = [min(a, b) for a, b in zip(numbers("write_beta_1"), numbers("write_beta_0"))]
    return read, write


def plot_failure(model_folder, out):
    say("failure: reading %s" % model_folder)
    models = read_model(model_folder)
    figure, axes = plt.subplots(figsize=(5.4, 3.6), dpi=100)
    clipped = 0
    for corner in CORNERS:
        model = models[corner]
        supply = np.array(model["supplies"], dtype=float)
        for z, key, style in zip(betas(model), ("read", "write"), ("-", "--")):
            z = np.array(z, dtype=float)
            clipped += int(np.sum((z > Z_TOP) | (z < Z_BOTTOM)))
            axes.plot(supply, np.clip(z, Z_BOTTOM, Z_TOP), linestyle=style, marker=MARKERS[corner], markersize=3,
                      color=COLOURS[corner], label="%s, %s" % (corner, key))
    if clipped:
        say("failure: %d points beyond %g to %g sigma are drawn on the edge" % (clipped, Z_BOTTOM, Z_TOP))
    bound = tail_inverse(1e-9)
    axes.axhline(bound, color="#222222", linestyle=":", linewidth=1, label="project bound (1e-9)")
    axes.set_ylim(Z_BOTTOM, Z_TOP)
    axes.set_xlim(1.35, 2.0)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("beta, distance to the boundary (sigma)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="lower right", ncol=2)
    # Failure probability on the right, Q(z)
    right = axes.twinx()
    right.set_ylim(Z_BOTTOM, Z_TOP)
    ticks = [0.5, 1e-3, 1e-9, 1e-12, 1e-20, 1e-50, 1e-100]
    right.set_yticks([tail_inverse(p) for p in ticks])
    right.set_yticklabels(["0.5", "1e-3", "1e-9", "1e-12", "1e-20", "1e-50", "1e-100"], fontsize=7)
    right.set_ylabel("failure probability a cell")
    axes.set_title("Read and write failure against supply\n(model; beta on each corner's direction, 25: search cap)",
                   fontsize=9)
    save(figure, out)


def probability(p):
    """A probability as the table prints it; under the float range it is '< 1e-300'."""
    return "< 1e-300" if p < 1e-300 else "%.1e" % p


def model_tables(models):
    """Markdown rows of the fitted stage laws and of the figures at each corner's supply."""
    stages = ["line", "dec", "rise", "rx_rise", "fall", "rx_fall"]
    lines = ["| stage | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for stage in stages:
        cells = []
        for corner in CORNERS:
            law = models[corner].get("stages", {}).get(stage)
            if not law or not all(key in law for key in ("k", "vt", "alpha")):
                raise InputError("model at %s has no fit of stage %s" % (corner, stage))
            cells.append("%.4f / %.3f / %.2f" % (law["k"], law["vt"], law["alpha"]))
        lines.append("| %s | %s |" % (stage, " | ".join(cells)))
    lines += ["", "| corner | VDD (V) | read access, transistors (ns) | read access, model (ns) | error (%) "
              "| read margin (mV) | read beta | read failure | write settle (ps) | write beta | write failure "
              "| hold margin (mV) | hold sigma (mV) |", "|---|" + "---|" * 12]
    for corner in CORNERS:
        model = models[corner]
        for key in ("read_access_transistor_ns", "read_access_error_pct"):
            if key not in model:
                raise InputError("model at %s lacks %s" % (corner, key))
        figure = {key: model_at_supply(model, key) for key in
                  ("read_access_model_ns", "read_margin_mv", "read_beta", "read_fail", "write_settle_ps",
                   "write_beta_1", "write_beta_0", "write_fail", "hold_margin_mv", "hold_sigma_mv")}
        lines.append("| %s | %.2f | %.3f | %.3f | %.1f | %.1f | %s | %s | %.0f | %s | %s | %.1f | %.2f |" % (
            corner, model["vdd"], model["read_access_transistor_ns"], figure["read_access_model_ns"],
            model["read_access_error_pct"], figure["read_margin_mv"], sigma_figure(model, figure["read_beta"]),
            failure_figure(figure["read_fail"], [figure["read_beta"]]), figure["write_settle_ps"],
            sigma_figure(model, min(figure["write_beta_1"], figure["write_beta_0"])),
            failure_figure(figure["write_fail"], [figure["write_beta_1"], figure["write_beta_0"]]),
            figure["hold_margin_mv"], figure["hold_sigma_mv"]))
    lines += ["", "| corner | boundary | linear (sigma) | on the sensitivity direction (sigma) | refined (sigma) "
              "| Q(beta) | importance sampling |", "|---|" + "---|" * 6]
    for corner in CORNERS:
        for key, found in sorted(models[corner].get("boundaries", {}).items()):
            history = found.get("history", [found["beta"]])
            sampled = found.get("sampled")
            at_cap = found.get("beyond_cap", False)
            lines.append("| %s | %s | %.2f | %s | %s | %s | %s |" % (
                corner, key.replace("_", " "), found["linear_beta"],
                sigma_figure(models[corner], history[0]),
                " -> ".join("%.2f" % b for b in history[1:]) or "-",
                "-" if at_cap else probability(tail(found["beta"])),
                "%s +- %s (%d samples)" % (probability(sampled["estimate"]), probability(sampled["error"]),
                                           sampled["samples"]) if sampled else "-"))
    return lines


FLOOR_SIGMA = 7.0


def failure_figure(p, betas):
    """A failure probability as the table prints it: where every boundary lies beyond
    7 sigma the model printed its floor, 1e-12 a boundary, an upper bound."""
    if all(beta > FLOOR_SIGMA for beta in betas):
        return "< %.0e" % (1e-12 * len(betas))
    return probability(p)


def sigma_figure(model, beta):
    """A beta as the table prints it: at the cap, as a bound."""
    cap = model.get("cap_sigma")
    return "> %.0f" % beta if cap is not None and beta >= cap else "%.2f" % beta


def tail(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def print_model(model_folder):
    for line in model_tables(read_model(model_folder)):
        say("table: " + line)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = os.path.getsize(out)
    say("wrote %s (%d kB)" % (out, size // 1024))
    if size > 100 * 1024:
        raise InputError("%s is %d kB, over 100 kB" % (out, size // 1024))


def main(argv=None):
    parser = argparse.ArgumentParser(description="tonlatch datasheet plots (doc/*.png)")
    parser.add_argument("--hold", help="run folder of signoff sim ... hold --corner ss_cold --samples 0")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "plots"),
                        help="folder for the butterfly's own ngspice run (build/plots)")
    parser.add_argument("--readline", help="run folder of signoff sim ... readline --corner ss_cold (200 samples)")
    parser.add_argument("--access", help="run folder of signoff sim ... access at the five corners, or its values.csv")
    parser.add_argument("--model", help="folder holding CORNER/model.json for the five corners")
    parser.add_argument("--sigmas", nargs="+", help="signoff run folders with the 200-sample hold, readline and "
                        "write rows, compared with --model")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs (doc/)")
    args = parser.parse_args(argv)

    jobs = []
    if args.hold:
        jobs.append(lambda: plot_butterfly(args.hold, os.path.join(args.out, "hold_butterfly_ss_cold.png"),
                                                   os.path.join(args.work, "butterfly")))
    if args.readline:
        jobs.append(lambda: plot_readline(args.readline, os.path.join(args.out, "readline_margin_ss_cold.png")))
    if args.access:
        jobs.append(lambda: plot_access(args.access, args.model, os.path.join(args.out, "read_access_supply.png")))
    if args.model:
        jobs.append(lambda: plot_failure(args.model, os.path.join(args.out, "failure_supply.png")))
        jobs.append(lambda: print_model(args.model))
    else:
        say("failure: no --model folder, so no failure plot and no model lines")
    if args.sigmas:
        if not args.model:
            parser.error("--sigmas needs --model")
        jobs.append(lambda: print_sigmas(args.sigmas, args.model))
    if not jobs:
        parser.error("name at least one run (--hold, --readline, --access, --model, --sigmas)")
    try:
        for job in jobs:
            job()
    except InputError as error:
        say("ERROR: %s" % error)
        return 1
    say("done, %d plots" % len(jobs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
