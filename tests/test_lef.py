"""LEF writer tests"""
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "lef")


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE, a Python with the klayout module, is not set")
    return exe


def write_lef(tmp_path, *flags):
    gds, lef = str(tmp_path / "tiny.gds"), str(tmp_path / "tiny.lef")
    subprocess.run([python_exe(), os.path.join(CASE, "draw_tiny.py"), gds, *flags], check=True)
    run = subprocess.run([python_exe(), os.path.join(ROOT, "layout", "lef.py"), gds, lef,
                          "--cell", "tiny", "--schematic", os.path.join(CASE, "tiny.spice"),
                          "--outputs", "Y"], capture_output=True, text=True)
    text = open(lef).read() if run.returncode == 0 else ""
    return run, text


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


def test_pins_antenna_and_obstruction(tmp_path):
    run, text = write_lef(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "CLASS BLOCK ;" in text and "SIZE 4.000 BY 4.000 ;" in text
    pin_a = section(text, "PIN A", "END A")
    assert "DIRECTION INPUT ;" in pin_a
    assert "ANTENNAGATEAREA 0.1890 ;" in pin_a          # (0.42 + 0.84) x 0.15
    assert "RECT 0.500 0.000 0.800 0.700 ;" in pin_a     # only the bottom strip
    pin_y = section(text, "PIN Y", "END Y")
    assert "DIRECTION OUTPUT ;" in pin_y and "ANTENNADIFFAREA 0.3654 ;" in pin_y
    assert "USE POWER ;" in section(text, "PIN VDD", "END VDD")
    assert "LAYER met4 ;" in section(text, "PIN VSS", "END VSS")
    obs = section(text, "  OBS", "END tiny")
    assert "LAYER met1 ;" in obs and "RECT 0.000 0.700 4.000 4.000 ;" in obs
    assert "met4" not in obs


def test_label_with_no_shape_fails(tmp_path):
    run, _ = write_lef(tmp_path, "--stray")
    assert run.returncode == 1
    assert "label A on met2 at (3.300, 0.100) has no shape under it" in run.stderr


def test_corner_off_the_origin_fails(tmp_path):
    run, _ = write_lef(tmp_path, "--shifted")
    assert run.returncode == 1
    assert "not the origin" in run.stderr
