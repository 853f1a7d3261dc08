"""Bit-error check tests"""
import os

import pytest

import pattern_check
import patterns

VDD = 1.8
TCLK = 20e-9


def synthetic(expected, flips=(), hold_flips=(), ncycles=None, mid=()):
    """A run whose read of cycle k appears at 0.6 of the cycle and holds for a cycle.
    flips: (cycle, 'qa' or 'qb', bit) wrong all cycle; hold_flips: wrong just before
    the next fall; mid: at mid-rail."""
    ncycles = len(expected) + 1 if ncycles is None else ncycles
    step = TCLK / 40
    npts = int(round((ncycles + 0.5) * TCLK / step)) + 1
    t = [i * step for i in range(npts)]
    cols = {"time": t, "v(clk)": [], "v(vdd)": [VDD] * npts}
    for p in ("qa", "qb"):
        for j in range(8):
            cols["v(%s%d)" % (p, j)] = []
    for x in t:
        phase = (x % TCLK) / TCLK
        cols["v(clk)"].append(VDD if phase < 0.5 else 0.0)
        k = int((x - 0.6 * TCLK) // TCLK)     # the read whose result is held now
        held = expected[k] if 0 <= k < len(expected) else (0, 0)
        for p, byte in zip(("qa", "qb"), held):
            for j in range(8):
                bit = (byte >> j) & 1
                if (k, p, j) in flips:
                    bit ^= 1
                if (k, p, j) in hold_flips and 0.3 < phase < 0.5:
                    bit ^= 1
                v = VDD * bit
                if (k, p, j) in mid:
                    v = VDD / 2
                cols["v(%s%d)" % (p, j)].append(v)
    return cols


EXP = patterns.expected_reads()


def test_clean_run_has_no_error():
    errors, compared = pattern_check.bit_errors(synthetic(EXP), VDD, EXP)
    assert errors == 0
    assert compared == len(EXP) * 16 * 2


def test_flipped_bits_are_counted_at_both_samples():
    flips = {(3, "qa", 0), (20, "qb", 7)}
    errors, _ = pattern_check.bit_errors(synthetic(EXP, flips=flips), VDD, EXP)
    assert errors == 4                          # two bits, two samples each


def test_bit_wrong_only_in_hold_window_is_caught():
    errors, _ = pattern_check.bit_errors(
        synthetic(EXP, hold_flips={(10, "qb", 3)}), VDD, EXP)
    assert errors == 1


def test_mid_rail_output_is_an_error():
    errors, _ = pattern_check.bit_errors(synthetic(EXP, mid={(5, "qa", 2)}), VDD, EXP)
    assert errors == 2


def test_complemented_outputs_fail():
    # a read chain that inverts once too often
    inverted = [(a ^ 0xFF, b ^ 0xFF) for a, b in EXP]
    errors, _ = pattern_check.bit_errors(synthetic(inverted), VDD, EXP)
    assert errors == len(EXP) * 16 * 2


def test_run_shorter_than_schedule_fails():
    with pytest.raises(ValueError):
        pattern_check.bit_errors(synthetic(EXP, ncycles=10), VDD, EXP)


def write_run(folder, cols, split="900 1.8 128"):
    names = list(cols)
    with open(os.path.join(folder, "pattern_q.txt"), "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*(cols[n] for n in names)):
            f.write(" ".join("%.6e" % x for x in row) + "\n")
    if split is not None:
        with open(os.path.join(folder, "pattern_split.txt"), "w") as f:
            f.write(split + "\n")


def test_main_prints_figure(tmp_path, capsys):
    write_run(str(tmp_path), synthetic(EXP))
    pattern_check.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out


def test_main_fails_on_storage_node_near_mid_rail(tmp_path):
    write_run(str(tmp_path), synthetic(EXP), split="300 1.8 128")   # 300 mV < VDD/4
    with pytest.raises(ValueError):
        pattern_check.main(str(tmp_path))


def test_main_fails_where_storage_nodes_are_missing(tmp_path):
    # the deck probed 120 of 128 storage nodes by names that the netlist lacks
    write_run(str(tmp_path), synthetic(EXP), split="900 1.8 120")
    with pytest.raises(ValueError, match="120 of the 128"):
        pattern_check.main(str(tmp_path))


@pytest.mark.parametrize("split, error", [
    ("900 1.8", ValueError),      # no storage-node count
    ("900", ValueError),          # garbled
    (None, OSError),              # missing
])
def test_main_fails_on_a_bad_split_file(tmp_path, split, error):
    write_run(str(tmp_path), synthetic(EXP), split=split)
    with pytest.raises(error):
        pattern_check.main(str(tmp_path))


def test_main_rejects_unknown_schedule(tmp_path):
    write_run(str(tmp_path), synthetic(EXP))
    with pytest.raises(ValueError):
        pattern_check.main(str(tmp_path), "nokind")


def test_disabled_schedule_checked_against_its_own_reads(tmp_path):
    exp = patterns.expected_reads(patterns.disabled_schedule())
    cols = synthetic(exp)
    names = list(cols)
    with open(os.path.join(str(tmp_path), "disabled_q.txt"), "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*(cols[n] for n in names)):
            f.write(" ".join("%.6e" % x for x in row) + "\n")
    with open(os.path.join(str(tmp_path), "disabled_split.txt"), "w") as f:
        f.write("900 1.8 128\n")
    pattern_check.main(str(tmp_path), "disabled")
    # the pattern's expectations do not fit this run
    errors, _ = pattern_check.bit_errors(cols, VDD, exp)
    assert errors == 0
    assert exp[2] == (0, 0xFF) and exp[3] == (0, 0)


ROW_EXP = patterns.expected_reads(patterns.row_schedule(), [patterns.ROW_WORD])
# Reads of the word with no row leave Q at the last word read.
ROW_OUT = [(0xA5 if qa is None else qa, 0xA5 if qb is None else qb) for qa, qb in ROW_EXP]


def write_row_run(folder, cols):
    names = list(cols)
    with open(os.path.join(folder, "row_q.txt"), "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*(cols[n] for n in names)):
            f.write(" ".join("%.6e" % x for x in row) + "\n")


def test_row_clean_run_without_split_file(tmp_path, capsys):
    write_row_run(str(tmp_path), synthetic(ROW_OUT))
    pattern_check.main(str(tmp_path), "row")
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "bits_compared = %d" % (6 * 16 * 2) in out


def test_row_read_of_a_word_without_row_is_not_compared():
    # whatever Q shows then, no error is counted
    out = list(ROW_OUT)
    out[2] = (0x00, 0xFF)
    errors, _ = pattern_check.bit_errors(synthetic(out), VDD, ROW_EXP)
    assert errors == 0


def test_row_disturbed_by_the_other_write_is_counted():
    # the write of the other word lands in the row: from cycle 4 on it reads 0xA5
    out = [(qa, qb) for qa, qb in ROW_OUT[:4]] + [(0xA5, 0xA5), (0, 0xA5), (0xA5, 0)]
    errors, _ = pattern_check.bit_errors(synthetic(out), VDD, ROW_EXP)
    assert errors == 4 * 8 * 2


def test_row_fails_without_vdd_column(tmp_path):
    cols = synthetic(ROW_OUT)
    del cols["v(vdd)"]
    write_row_run(str(tmp_path), cols)
    with pytest.raises(ValueError, match="v\\(vdd\\)"):
        pattern_check.main(str(tmp_path), "row")


def test_row_fails_on_garbled_q_file(tmp_path):
    write_row_run(str(tmp_path), synthetic(ROW_OUT))
    path = os.path.join(str(tmp_path), "row_q.txt")
    with open(path) as f:
        lines = f.readlines()
    lines[40] = lines[40].replace("e", "x", 1)
    with open(path, "w") as f:
        f.writelines(lines)
    with pytest.raises(ValueError):
        pattern_check.main(str(tmp_path), "row")
