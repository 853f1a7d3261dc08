"""Front-end rule check tests"""
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "layout", "front_end.py")
DRAW = os.path.join(ROOT, "tests", "cases", "front_end", "draw.py")
FAULT = os.path.join(ROOT, "tests", "faults", "layout_lvtn_tight.patch")


def run(script, *args):
    """SCRIPT under PYTHON_EXE, the Python with the klayout module."""
    exe = os.environ.get("PYTHON_EXE") or pytest.fail("PYTHON_EXE, a Python with the klayout module, is not set")
    return subprocess.run([exe, script, *args], capture_output=True, text=True)


def check(*paths):
    return run(CHECK, *paths)


def case(tmp_path, name):
    path = str(tmp_path / (name + ".gds"))
    assert run(DRAW, name, path).returncode == 0
    return path


def counts(stdout):
    """{rule: count} from the check's lines."""
    found = {}
    for line in stdout.splitlines():
        if " of '" in line:
            head, _ = line.split(" of '", 1)
            cell_rule, count = head.rsplit(": ", 1)
            found[cell_rule.split(" ", 1)[1]] = int(count)
    return found


def test_clean_case_passes(tmp_path):
    result = check(case(tmp_path, "clean"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "FRONT-END PASS"
    assert set(counts(result.stdout).values()) == {0}
    assert len(counts(result.stdout)) == 8


@pytest.mark.parametrize("name, rule, count", [
    ("lvtn_short", "lvtn.4b", 4),          # each side of the gate
    ("straddle", "lvtn.4b straddle", 1),
    ("lvtn_near_gate", "lvtn.3a", 1),
    ("hvtp_short", "hvtp.3", 1),
    ("hvtp_near_gate", "hvtp.4", 1),
    ("lvtn_near_hvtp", "lvtn.9", 1),
    ("notch", "poly.7", 1),
])
def test_each_rule_break_is_found_alone(tmp_path, name, rule, count):
    result = check(case(tmp_path, name))
    assert result.returncode == 1, result.stdout + result.stderr
    found = counts(result.stdout)
    assert found.pop(rule) == count
    assert set(found.values()) == {0}
    assert result.stdout.splitlines()[-1] == "FRONT-END FAIL: %d rule breaks" % count


def test_a_gate_side_on_the_diffusion_edge_is_no_break(tmp_path):
    # The clean nMOS has both gate sides on its diffusion's edges
    assert counts(check(case(tmp_path, "clean")).stdout)["poly.7"] == 0


def test_cell_without_gates_is_not_checked(tmp_path):
    result = check(case(tmp_path, "no_gate"))
    assert result.returncode == 2
    assert "no gate in cell fe_no_gate" in result.stdout
    assert result.stdout.splitlines()[-1] == "FRONT-END FAIL: not checked"


def test_missing_file_is_not_checked(tmp_path):
    result = check(case(tmp_path, "clean"), str(tmp_path / "absent.gds"))
    assert result.returncode == 2
    assert "FRONT-END PASS" not in result.stdout


def test_no_argument_is_an_error():
    assert check().returncode == 2


def test_planted_tight_lvtn_fails_the_drawn_row(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "layout"), str(copy / "layout"),
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", FAULT], cwd=str(copy), check=True)
    row = str(tmp_path / "tl_row.gds")
    assert run(str(copy / "layout" / "tl_row.py"), row).returncode == 0
    result = check(row)
    assert result.returncode == 1
    found = counts(result.stdout)
    # 16 a bit: both ends of each of the five lvt gates, and the outer sides of the three lvtn boxes
    assert found["lvtn.4b"] == 128
    assert found["lvtn.9"] == 0 and found["lvtn.3a"] == 0
