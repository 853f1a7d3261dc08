"""Bench run times of a signoff run"""
import collections
import os
import sys


def run_times(root):
    """Seconds of every run of each bench, deck written to log's last write."""
    times = collections.defaultdict(list)
    spec = os.path.join(root, "spec")
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for dirpath, _dirs, files in os.walk(bdir):
            if "run.sp" in files and "run.log" in files:
                t0 = os.path.getmtime(os.path.join(dirpath, "run.sp"))
                t1 = os.path.getmtime(os.path.join(dirpath, "run.log"))
                times[bench].append(max(0.0, t1 - t0))
    return times


def main(report, root):
    if not os.path.isfile(report):
        raise SystemExit("bench_times: no report %s" % report)
    times = run_times(root)
    if not times:
        raise SystemExit("bench_times: no bench runs under %s" % root)
    print("bench run times (s): runs, total, longest")
    for bench, ts in sorted(times.items()):
        print("  %-10s %5d %9.0f %8.0f" % (bench, len(ts), sum(ts), max(ts)))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: bench_times.py REPORT_JSON RUN_FOLDER")
    main(sys.argv[1], sys.argv[2])
