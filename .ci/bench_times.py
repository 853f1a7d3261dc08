"""Core time of a CI run"""
import argparse
import collections
import json
import os
import subprocess
import sys

SHELLS = ("bash -e -o pipefail -c", "bash -eo pipefail -c")


class TimesError(Exception):
    pass


def _unreadable(error):
    raise TimesError("bench_times: can't read %s: %s" % (error.filename, error.strerror))


def tool_logs(root):
    """Log of every tool run under root, each counted once.

    signoff writes NAME.log.cmd beside each tool's log, and a command bench's own
    ngspice runs leave run.sp beside run.log. A nested signoff run is left out, and so
    is a shell whose tools ran in folders below its own, since those runs are counted.
    """
    found = {}
    for dirpath, _dirs, files in os.walk(root, onerror=_unreadable):
        for name in files:
            path = os.path.join(dirpath, name)
            if name + ".cmd" in files:
                try:
                    with open(path + ".cmd") as f:
                        command = f.read()
                except OSError as error:
                    raise TimesError("bench_times: can't read %s: %s" % (path + ".cmd", error))
                if "/bin/signoff " in command:
                    continue
                found[path] = "shell" if any(shell in command for shell in SHELLS) else "tool"
            elif name == "run.log" and "run.sp" in files:
                found[path] = "tool"

    # Leave out shells with runs below them
    folders = {os.path.dirname(path) for path, kind in found.items() if kind == "tool"}
    logs = []
    for path, kind in found.items():
        below = os.path.dirname(path) + os.sep
        if kind == "shell" and any(folder.startswith(below) for folder in folders):
            continue
        logs.append(path)
    return sorted(logs)


def file_times(paths):
    """{path: (birth, last write)} in seconds, from GNU stat."""
    times = {}
    for i in range(0, len(paths), 200):
        chunk = paths[i:i + 200]
        done = subprocess.run(["stat", "--printf", r"%.9W %.9Y %n\n", "--"] + chunk,
                              capture_output=True, text=True)
        if done.returncode:
            raise TimesError("bench_times: stat failed: %s" % done.stderr.strip())
        for line in done.stdout.splitlines():
            birth, modified, path = line.split(" ", 2)
            times[path] = (float(birth), float(modified))
    return times


def group(root, path):
    """(kind, name) of the bench, fault or tool folder a log lies in."""
    parts = os.path.relpath(path, root).split(os.sep)
    if parts[0] == "spec" and len(parts) > 2:
        return ("bench", parts[1])
    if parts[0] == "faults" and len(parts) > 2:
        return ("fault", parts[1])
    return ("tools", parts[0] if len(parts) > 1 else ".")


def run_times(root):
    """Seconds of every tool run, by (kind, name): its log's birth to its last write.

    A run is timed from its log's birth, since signoff can write the deck and the
    command file before it waits for a free core and opens the log.
    """
    if not os.path.isdir(root):
        raise TimesError("bench_times: no run folder %s" % root)
    logs = tool_logs(root)
    times = file_times(logs)
    runs = collections.defaultdict(list)
    for path in logs:
        if path not in times:
            raise TimesError("bench_times: stat gave no times for %s" % path)
        birth, modified = times[path]
        if birth <= 0:
            raise TimesError("bench_times: %s has no birth time on this file system" % path)
        runs[group(root, path)].append(max(0.0, modified - birth))
    return runs


def read_report(report):
    """The report's JSON, which must hold its checks."""
    try:
        with open(report) as f:
            data = json.load(f)
    except (OSError, ValueError) as error:
        raise TimesError("bench_times: can't read the report %s: %s" % (report, error))
    if not isinstance(data, dict) or "checks" not in data:
        raise TimesError("bench_times: %s holds no checks" % report)
    return data


def print_runs(report, root, out=sys.stdout):
    """Print the core-seconds of each bench, fault and tool folder."""
    read_report(report)
    runs = run_times(root)
    benches = [key for key in runs if key[0] == "bench"]
    if not benches:
        raise TimesError("bench_times: no bench runs under %s" % root)
    print("core-seconds by bench and fault: the wall time of each run, one thread a run,"
          " so at least its core time", file=out)
    print("  %-6s %-34s %6s %9s %8s" % ("kind", "name", "runs", "core-s", "longest"), file=out)
    order = {"bench": 0, "fault": 1, "tools": 2}
    for kind, name in sorted(runs, key=lambda key: (order[key[0]], key[1])):
        seconds = runs[(kind, name)]
        print("  %-6s %-34s %6d %9.0f %8.0f"
              % (kind, name, len(seconds), sum(seconds), max(seconds)), file=out)
    total = sum(sum(seconds) for seconds in runs.values())
    print("  %-6s %-34s %6d %9.0f" % ("all", "", sum(map(len, runs.values())), total), file=out)
    return runs


def cpu_seconds(pid):
    """User and system seconds of a process and of its children that it has waited for."""
    path = "/proc/%s/stat" % pid
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise TimesError("bench_times: can't read %s: %s" % (path, error.strerror))

    # Skip the command name, which may hold spaces
    fields = text[text.rindex(")") + 2:].split()
    utime, stime, cutime, cstime = (int(field) for field in fields[11:15])
    ticks = os.sysconf("SC_CLK_TCK")
    return (utime + cutime) / ticks, (stime + cstime) / ticks


def print_cpu(pid, name, since=None, budget=None, out=None):
    """Print the CPU of pid and its children, or what was added since a total, in core-minutes."""
    out = out or sys.stdout
    user, system = cpu_seconds(pid)
    minutes = (user + system - (since or 0.0)) / 60
    line = "%s: %.1f core-minutes of CPU" % (name, minutes)
    if since is None:
        line += " (user %.1f, system %.1f)" % (user / 60, system / 60)
    if budget is not None:
        line += ", %s the budget of %g" % ("within" if minutes <= budget else "OVER", budget)
    print(line, file=out)
    return minutes


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("runs", help="core-seconds of each bench and fault of a signoff run")
    runs.add_argument("report")
    runs.add_argument("folder")
    cpu = commands.add_parser("cpu", help="CPU of a process and its waited-for children")
    cpu.add_argument("pid")
    cpu.add_argument("--name", help="print core-minutes under this name, not raw seconds")
    cpu.add_argument("--since", type=float, help="seconds counted before")
    cpu.add_argument("--budget", type=float, help="core-minutes allowed")
    args = parser.parse_args(argv)
    try:
        if args.command == "runs":
            print_runs(args.report, args.folder)
        elif args.name:
            minutes = print_cpu(args.pid, args.name, args.since, args.budget)
            if args.budget is not None and minutes > args.budget:
                raise SystemExit("%s: %.1f core-minutes, over the budget of %g"
                                 % (args.name, minutes, args.budget))
        else:
            print("%.2f" % sum(cpu_seconds(args.pid)))
    except TimesError as error:
        raise SystemExit(str(error))


if __name__ == "__main__":
    main(sys.argv[1:])
