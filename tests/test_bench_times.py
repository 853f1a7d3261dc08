"""CI timing tests"""
import importlib.util
import io
import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("bench_times", os.path.join(ROOT, ".ci", "bench_times.py"))
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def tool_run(folder, log, command, seconds):
    """A log with its command file, last written seconds after its birth."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, log)
    if command is not None:
        with open(path + ".cmd", "w") as f:
            f.write("cd %s && %s\n" % (folder, command))
    with open(path, "w") as f:
        f.write("done\n")
    birth = float(subprocess.run(["stat", "--printf", "%.9W", path],
                                 capture_output=True, text=True, check=True).stdout)
    os.utime(path, (birth + seconds, birth + seconds))


def model_run(folder, seconds):
    """A command bench's own ngspice run: run.sp, then run.log."""
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write("* deck\n")
    tool_run(folder, "run.log", None, seconds)


@pytest.fixture
def run_folder(tmp_path):
    root = str(tmp_path / "tonlatch run")
    deck = "stdbuf -oL ngspice -b run.sp"

    # Place benches, a command bench and its runs, a fault and the row's tools
    tool_run(os.path.join(root, "spec", "pattern", "tt"), "run.log", deck, 30)
    tool_run(os.path.join(root, "spec", "pattern", "tt"), "post.log",
             "bash -e -o pipefail -c 'python3 benches/pattern_check.py'", 2)
    tool_run(os.path.join(root, "spec", "pattern", "ss_cold"), "run.log", deck, 40)
    tool_run(os.path.join(root, "spec", "model", "tt"), "command.log",
             "bash -e -o pipefail -c 'python3 model/run_model.py'", 100)
    model_run(os.path.join(root, "spec", "model", "tt", "read", "0000"), 5)
    model_run(os.path.join(root, "spec", "model", "tt", "read", "0001"), 7)
    tool_run(os.path.join(root, "faults", "circuit_feedback_gate"), "run.log",
             "/opt/signoff/bin/signoff run signoff/tonlatch.toml --only =spec", 300)
    tool_run(os.path.join(root, "faults", "circuit_feedback_gate", "run", "spec", "write", "tt"),
             "run.log", deck, 20)
    tool_run(os.path.join(root, "drc"), "main.log", "klayout -b -r sky130A_mr.drc", 3)
    with open(os.path.join(root, "report.json"), "w") as f:
        json.dump({"verdict": "PASS", "checks": {}}, f)
    return root


def test_runs_add_up_by_bench_fault_and_tool(run_folder):
    runs = bench_times.run_times(run_folder)
    totals = {key: (len(seconds), round(sum(seconds), 3)) for key, seconds in runs.items()}
    assert totals == {("bench", "pattern"): (3, 72.0), ("bench", "model"): (2, 12.0),
                      ("fault", "circuit_feedback_gate"): (1, 20.0), ("tools", "drc"): (1, 3.0)}


def test_table_prints_every_group_and_the_sum(run_folder):
    out = io.StringIO()
    bench_times.print_runs(os.path.join(run_folder, "report.json"), run_folder, out)
    text = out.getvalue()
    assert "one thread a run" in text
    assert "bench  pattern" in text and "fault  circuit_feedback_gate" in text
    assert text.strip().splitlines()[-1].split() == ["all", "7", "107"]


def test_missing_folder_fails(tmp_path, run_folder):
    with pytest.raises(bench_times.TimesError, match="no run folder"):
        bench_times.print_runs(os.path.join(run_folder, "report.json"), str(tmp_path / "absent"))


def test_missing_or_garbled_report_fails(tmp_path, run_folder):
    with pytest.raises(bench_times.TimesError, match="can't read the report"):
        bench_times.print_runs(str(tmp_path / "report.json"), run_folder)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{}")
    with pytest.raises(bench_times.TimesError, match="holds no checks"):
        bench_times.print_runs(str(garbled), run_folder)


def test_folder_without_bench_runs_fails(tmp_path, run_folder):
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(bench_times.TimesError, match="no bench runs"):
        bench_times.print_runs(os.path.join(run_folder, "report.json"), str(empty))


def test_unreadable_command_file_fails(run_folder):
    folder = os.path.join(run_folder, "spec", "access", "tt")
    os.makedirs(folder)
    open(os.path.join(folder, "run.log"), "w").close()
    os.symlink(os.path.join(folder, "gone"), os.path.join(folder, "run.log.cmd"))
    with pytest.raises(bench_times.TimesError, match="can't read"):
        bench_times.run_times(run_folder)


def test_main_exits_nonzero_on_a_missing_folder(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        bench_times.main(["runs", str(tmp_path / "report.json"), str(tmp_path / "absent")])
    assert exit_info.value.code not in (0, None)


def test_cpu_counts_a_waited_child():
    before = sum(bench_times.cpu_seconds(os.getpid()))
    subprocess.run([sys.executable, "-c",
                    "import time\nend = time.process_time() + 0.5\n"
                    "while time.process_time() < end: pass"], check=True)
    after = sum(bench_times.cpu_seconds(os.getpid()))
    assert after - before >= 0.45


def test_cpu_prints_core_minutes_against_the_budget():
    out = io.StringIO()
    minutes = bench_times.print_cpu(os.getpid(), "ci", budget=170, out=out)
    assert 0 < minutes < 170
    assert out.getvalue().startswith("ci: ") and "within the budget of 170" in out.getvalue()


def test_cpu_of_no_such_process_fails():
    with pytest.raises(bench_times.TimesError, match="can't read /proc"):
        bench_times.cpu_seconds(2 ** 22 + 1)


def test_cpu_over_the_budget_fails(capfd):
    with pytest.raises(SystemExit) as ended:
        bench_times.main(["cpu", str(os.getpid()), "--name", "ci", "--budget", "0"])
    assert "over the budget of 0" in str(ended.value)
    assert "OVER the budget of 0" in capfd.readouterr().out


def test_cpu_within_the_budget_passes(capfd):
    bench_times.main(["cpu", str(os.getpid()), "--name", "ci", "--budget", "1e6"])
    assert "within the budget of 1e+06" in capfd.readouterr().out
