"""Crossings script tests"""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("crossings_run", os.path.join(ROOT, "crossings", "run.py"))
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CONFIG = run.load_config(run.CONFIG)


def read(case, bench, returncode):
    with open(os.path.join(ROOT, "tests", "cases", case)) as stream:
        return run.read_output(stream.read(), bench, run.bench_figures(CONFIG, bench), returncode)


def test_figures_come_from_the_rows():
    assert run.bench_figures(CONFIG, "hold") == ["hnm_mv", "s_low_mv"]
    assert run.bench_figures(CONFIG, "access") == ["read_access_ns"]
    assert run.bench_figures(CONFIG, "disabled") == ["bit_errors", "rbla_max_mv"]


def test_every_crossing_corner_is_known():
    names = [corner["name"] for corner in CONFIG["corner"]]
    assert len(names) == len(set(names))
    assert set(run.LOCKED) <= set(names) and len(CONFIG["own"]) == 8


def test_clean_access_passes():
    printed, rows, reasons = read("crossings_access.txt", "access", 0)
    assert reasons == []
    assert printed == ["trip_mv=635.54, acc_line_ns=0.1459, acc_nand_ns=0.27512, acc_rwl_ns=0.39747, "
                       "acc_rbl_ns=0.72016, read_access_ns=0.97787"]
    assert rows == ["row read_access, met on the schematic: 0.97787 ns (at most 5) at ss_cold_hv"]


def test_clean_writehold_at_1v4_passes():
    printed, rows, reasons = read("crossings_writehold_1v4.txt", "writehold", 0)
    assert reasons == []
    assert len(printed) == 1 and len(rows) == 2


@pytest.mark.parametrize("returncode", [0, 1])
def test_missed_row_fails(returncode):
    _, _, reasons = read("crossings_access_missed.txt", "access", returncode)
    assert reasons[-1].startswith("row read_access, missed on the schematic: 5.2846 ns")
    assert (reasons[0] == "exit 1") == bool(returncode) and len(reasons) == 1 + returncode


@pytest.mark.parametrize("returncode", [0, 1])
def test_crash_fails(returncode):
    printed, _, reasons = read("crossings_hold_ngspice_error.txt", "hold", returncode)
    assert printed[0].startswith("ngspice: Error")
    assert reasons[-2:] == ["no figure hnm_mv", "no figure s_low_mv"]


@pytest.mark.parametrize("returncode", [0, 1])
def test_failed_post_fails(returncode):
    _, rows, reasons = read("crossings_disabled_post_failed.txt", "disabled", returncode)
    assert len(rows) == 2 and all(row in reasons for row in rows)
    assert "no figure bit_errors" in reasons and "no figure rbla_max_mv" in reasons


@pytest.mark.parametrize("case, bench", [("crossings_hold_no_figure.txt", "hold"),
                                         ("crossings_readline_no_line.txt", "readline")])
@pytest.mark.parametrize("returncode", [0, 1])
def test_no_figure_fails(case, bench, returncode):
    _, _, reasons = read(case, bench, returncode)
    assert reasons[-1] == "no figure " + run.bench_figures(CONFIG, bench)[0]


@pytest.mark.parametrize("text", ["", "SIGNOFF ERROR: there is no bench hold\n",
                                  "hold ss_cold: hnm_mv=nan, split_mv=1950\n",
                                  "hold ss_cold: hnm_mv=, split_mv=1950\n",
                                  "holdout ss_cold: hnm_mv=500\n"])
def test_garbled_output_fails(text):
    assert run.read_output(text, "hold", ["hnm_mv"], 0)[2] == ["no figure hnm_mv"]


def test_bench_with_no_row_needs_a_figure():
    assert run.read_output("probe tt: no line 'name = number' was printed\n", "probe", [], 0)[2] == ["no figure"]
    assert run.read_output("probe tt: gain_db=41.2\n", "probe", [], 0)[2] == []


def test_range_and_exponent_count_as_figures():
    text = "hold ss_cold: hnm_mv=612.5..640.1(sigma 9.8), s_low_mv=-3.2e-05\n"
    assert run.read_output(text, "hold", ["hnm_mv", "s_low_mv"], 0)[2] == []


def test_unmoved_passives_are_named():
    corners = {corner["name"]: corner for corner in CONFIG["corner"]}
    printed = ["bit_errors=0, rbla_max_mv=8.3377"]
    results = {("disabled", "ss_cold", ""): (0, 60, printed, [], []),
               ("disabled", "ss_cold_lowrc", ""): (0, 60, printed, [], []),
               ("disabled", "fs_cold", ""): (0, 60, printed, [], [])}
    assert run.passives_unseen(corners, results)[-1] == \
        "Res and cap alone changed, and no figure moved: disabled at ss_cold and ss_cold_lowrc."
    results[("disabled", "ss_cold", "")] = (0, 60, ["bit_errors=0, rbla_max_mv=8.3378"], [], [])
    assert run.passives_unseen(corners, results) == []
