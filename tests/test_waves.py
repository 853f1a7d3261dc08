"""Waveform helper tests"""
import pytest

import waves

T = [0.0, 1.0, 2.0, 3.0, 4.0]
V = [0.0, 2.0, 2.0, 0.0, 0.0]          # rises through 1 at t = 0.5, falls at t = 2.5


def test_crossings_rise_and_fall_are_distinct():
    assert waves.crossings(T, V, 1.0, "rise") == [pytest.approx(0.5)]
    assert waves.crossings(T, V, 1.0, "fall") == [pytest.approx(2.5)]


def test_crossing_interpolates_level():
    # a quarter of the way up a 0 to 2 ramp: 0.25, not 0.5 (catches a factor of 2)
    assert waves.crossings(T, V, 0.5, "rise") == [pytest.approx(0.25)]


def test_crossings_rejects_unknown_direction():
    with pytest.raises(ValueError):
        waves.crossings(T, V, 1.0, "up")


def test_value_at_interpolates_and_bounds():
    assert waves.value_at(T, V, 2.75) == pytest.approx(0.5)
    assert waves.value_at(T, V, 0.25) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        waves.value_at(T, V, 5.0)
    with pytest.raises(ValueError):
        waves.value_at(T, V, -0.1)


def test_logic_level_both_sides_and_middle():
    assert waves.logic_level(1.7, 1.8) == 1
    assert waves.logic_level(0.1, 1.8) == 0
    assert waves.logic_level(0.9, 1.8) is None


def write(tmp_path, text, name="w.txt"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_read_wrdata_known_table(tmp_path):
    p = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    cols = waves.read_wrdata(p)
    assert cols["time"] == [0, 1e-9, 2e-9]
    assert cols["v(b)"] == [2, 4, 6]


@pytest.mark.parametrize("text", [
    "",                                            # empty
    " time v(a)\n 0 1\n",                          # one row only
    " time v(a)\n 0 1\n 1 2 3\n",                  # ragged
    " time v(a)\n 0 1\n 1 x\n",                    # not a number
    " time v(a)\n 0 1\n 1 nan\n",                  # not finite
    " v(a) v(b)\n 0 1\n 1 2\n",                    # no time column
    " time v(a)\n 1 1\n 0 2\n",                    # time backwards
])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    p = write(tmp_path, text)
    with pytest.raises(ValueError):
        waves.read_wrdata(p)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        waves.read_wrdata(str(tmp_path / "none.txt"))


def test_read_numbers(tmp_path):
    assert waves.read_numbers(write(tmp_path, "900 1.8\n"), 2) == [900.0, 1.8]
    with pytest.raises(ValueError):
        waves.read_numbers(write(tmp_path, "900\n", "a.txt"), 2)
    with pytest.raises(ValueError):
        waves.read_numbers(write(tmp_path, "900 abc\n", "b.txt"), 2)
