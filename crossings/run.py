#!/usr/bin/env python3
# Crossing-corner runs

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/tonlatch_crossings.toml"
TABLE = "doc/crossings.md"
RUNS = "build/crossings"
JOBS = 2

# Shortest bench of each block
BENCHES = ["hold", "write", "readline", "access", "writehold", "disabled"]

# Locked corners that CI runs only the pattern bench at
LOCKED = ["fs_cold"]

# Write-hold and disabled-port cases at ss_cold, and write-hold at 1.4 V
EXTRA = [("writehold", "ss_cold", ""), ("disabled", "ss_cold", ""), ("writehold", "ss_cold", "vdd=1.4")]

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def load_config(path):
    """Corners and rows of a configuration with its includes; "own" are its own corners."""
    with open(os.path.join(ROOT, path), "rb") as stream:
        data = tomllib.load(stream)
    config = {"corner": [], "spec": [], "own": data.get("corner", [])}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        inner = load_config(name)
        config["corner"] += inner["corner"]
        config["spec"] += inner["spec"]
    config["corner"] += data.get("corner", [])
    config["spec"] += data.get("spec", [])
    return config


def bench_figures(config, bench):
    """Names of the figures that the configuration's rows take from a bench."""
    names = [row["figure"].partition(".")[2] for row in config["spec"] if row.get("figure", "").startswith(bench + ".")]
    return list(dict.fromkeys(names))


def read_output(text, bench, wanted, returncode):
    """The bench's lines, the row lines and the reasons the case fails, from what
    `signoff sim` printed. A figure counts where it is printed as a number."""
    printed, rows, reasons, figures = [], [], [], set()
    for line in text.splitlines():
        if line.startswith("row "):
            rows.append(line)
            if not line.partition(", ")[2].startswith("met"):
                reasons.append(line)
        elif line.startswith(bench + " ") and ": " in line:
            printed.append(line.partition(": ")[2])
            for piece in printed[-1].split(", "):
                name, _, value = piece.partition("=")
                if all(NUMBER.fullmatch(end) for end in value.partition("(")[0].split("..")):
                    figures.add(name)

    # Name every figure the bench owes
    reasons += ["no figure %s" % name for name in wanted if name not in figures]
    if not figures and not wanted:
        reasons.append("no figure")
    if returncode != 0:
        reasons.insert(0, "exit %d" % returncode)
    return printed, rows, reasons


def label(case):
    bench, corner, at = case
    return corner + (" " + at if at else "")


def folder(case):
    return os.path.join(RUNS, re.sub(r"[^\w.-]", "_", case[0] + "-" + label(case)))


def simulate(case):
    """One nominal run, one thread, in its own folder; signoff empties the folder
    first, so the output is saved in it afterwards."""
    bench, corner, at = case
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", folder(case)] + ["--at", at] * bool(at)
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output, returncode = done.stdout + done.stderr, done.returncode
    except OSError as error:
        output, returncode = "cannot start signoff: %s\n" % error, 127
    seconds = time.monotonic() - start
    os.makedirs(os.path.join(ROOT, folder(case)), exist_ok=True)
    with open(os.path.join(ROOT, folder(case), "sim.out"), "w") as stream:
        stream.write("$ %s\nexit %d after %.0f s\n%s" % (" ".join(command), returncode, seconds, output))
    return returncode, output, seconds


def duration(seconds):
    return "%d min %02d s" % divmod(int(round(seconds)), 60)


def cell(texts):
    return "<br>".join(texts).replace("|", "\\|") or "none"


def passives_unseen(corners, results):
    """A sentence naming the cases whose figures did not move when res and cap alone
    changed, since such a crossing tests nothing."""
    def place(name):
        return tuple(corners[name].get(key) for key in ("process", "vdd", "temp"))
    same = ["%s at %s and %s" % (one[0], one[1], other[1]) for one in results for other in results
            if one[0::2] == other[0::2] and one[1] < other[1] and place(one[1]) == place(other[1])
            and results[one][2] == results[other][2]]
    if not same:
        return []
    return ["", "Res and cap alone changed, and no figure moved: %s." % ", ".join(same)]


def write_table(path, config, results, wall, command):
    corners = {corner["name"]: corner for corner in config["corner"]}
    failed = sum(bool(reasons) for *_, reasons in results.values())
    lines = [
        "# Crossing corners",
        "",
        "Each case below is one nominal run (no mismatch samples) of a block's shortest",
        "bench at a corner that the specification's ranges allow and CI does not run. The",
        "figures and row lines are as `signoff sim` printed them, with its verdict on each",
        "row against that row's limit. A sampled row (hold, readline, write) is left out of",
        "a nominal run, so its figure stands without a verdict. A case fails where signoff",
        "exits non-zero, prints a row that is not met, or prints no number for a figure",
        "that a row takes from the bench. The run folders are in %s." % RUNS,
        "",
        "This file is generated by `crossings/run.py`, so you change the script and rerun",
        "it rather than edit the file. It was made by `%s`, which ran" % command,
        "`signoff sim %s BENCH --corner CORNER --samples 0 -j 1` for each case," % CONFIG,
        "%d at once." % JOBS,
        "",
        "%d of %d cases pass. The wall time was %s." % (len(results) - failed, len(results), duration(wall)),
        "",
        "| corner | process | VDD (V) | temperature (C) | res | cap |",
        "|---|---|---|---|---|---|",
    ]
    for name in dict.fromkeys(case[1] for case in results):
        corner = corners[name]
        lines.append("| %s | %s | %s | %s | %s | %s |" % (
            name, corner["process"], corner["vdd"], corner["temp"],
            corner.get("res", "typical"), corner.get("cap", "typical")))
    lines += passives_unseen(corners, results)
    lines += ["", "| bench | corner | exit | time (s) | figures | rows | verdict |",
              "|---|---|---|---|---|---|---|"]
    for case, (returncode, seconds, printed, rows, reasons) in results.items():
        verdict = "**fail**: " + "; ".join(reasons) if reasons else "pass"
        lines.append("| %s | %s | %d | %.0f | %s | %s | %s |" % (
            case[0], label(case), returncode, seconds, cell(printed), cell(rows), verdict.replace("|", "\\|")))
    with open(os.path.join(ROOT, path), "w") as stream:
        stream.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossing corners.")
    parser.add_argument("--only", help="these benches, with commas between them")
    parser.add_argument("--table", default=TABLE, help="where the table goes (default %s)" % TABLE)
    args = parser.parse_args(argv)
    config = load_config(CONFIG)
    corners = [corner["name"] for corner in config["own"]] + LOCKED
    planned = [(bench, corner, "") for bench in BENCHES for corner in corners] + EXTRA
    planned = [case for case in planned if not args.only or case[0] in args.only.split(",")]
    print("crossings: %d runs, %d at once, in %s" % (len(planned), JOBS, RUNS), flush=True)

    # Run two at once, the whole-macro benches first as they take longest
    start = time.monotonic()
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(simulate, case): case for case in sorted(planned, key=lambda case: -BENCHES.index(case[0]))}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            case = futures[future]
            returncode, output, seconds = future.result()
            printed, rows, reasons = read_output(output, case[0], bench_figures(config, case[0]), returncode)
            results[case] = (returncode, seconds, printed, rows, reasons)
            print("[%2d/%d] %-9s %-20s %4.0f s  %s" % (count, len(planned), case[0], label(case), seconds,
                                                      "FAIL: " + "; ".join(reasons) if reasons else "pass"), flush=True)
    wall = time.monotonic() - start

    # Write the table in the planned order
    command = "python3 crossings/run.py " + " ".join(argv) if argv else "make crossings"
    write_table(args.table, config, {case: results[case] for case in planned}, wall, command)
    failed = sum(bool(result[-1]) for result in results.values())
    print("crossings: %d of %d pass, %s; table in %s" % (len(planned) - failed, len(planned), duration(wall), args.table), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
