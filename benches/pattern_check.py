"""Bit-error check of the macro and row benches"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import patterns  # noqa: E402
import waves     # noqa: E402

SAMPLE_BEFORE_FALL_NS = 0.2


def bit_errors(table, vdd, expected):
    """Errors and bits compared, both samples of every latched read."""
    t = table["time"]
    clk = table["v(clk)"]
    rises = waves.crossings(t, clk, vdd / 2, "rise")
    falls = waves.crossings(t, clk, vdd / 2, "fall")
    if len(rises) < len(expected):
        raise ValueError("the run has %d CLK rises, the schedule needs %d"
                         % (len(rises), len(expected)))
    errors = 0
    compared = 0
    for k, (qa, qb) in enumerate(expected):
        t_rise = rises[k]
        later = [f for f in falls if f > t_rise]
        if not later:
            raise ValueError("no CLK fall after rise %d" % (k + 1))
        t_hold = later[0] - SAMPLE_BEFORE_FALL_NS * 1e-9
        for port, byte in (("qa", qa), ("qb", qb)):
            if byte is None:
                continue
            for j in range(patterns.NBITS):
                want = (byte >> j) & 1
                q = table["v(%s%d)" % (port, j)]
                for ts in (t_rise, t_hold):
                    v = waves.value_at(t, q, ts)
                    compared += 1
                    if waves.logic_level(v, vdd) != want:
                        errors += 1
    return errors, compared


SCHEDULES = {"pattern": patterns.schedule,
             "writehold": patterns.writehold_schedule,
             "disabled": patterns.disabled_schedule,
             "row": patterns.row_schedule,
             "macro": patterns.macro_schedule}

# Benches with fewer rows than words
ROW_WORDS = {"row": [patterns.ROW_WORD]}


def row_vdd(table):
    """VDD at the end of the row bench's run."""
    if "v(vdd)" not in table:
        raise ValueError("row_q.txt: no v(vdd) column")
    vdd = table["v(vdd)"][-1]
    if not 1.0 < vdd < 2.5:
        raise ValueError("row_q.txt: VDD at the end is %g V" % vdd)
    return vdd


def main(folder, name="pattern"):
    if name not in SCHEDULES:
        raise ValueError("unknown schedule %r (one of %s)" % (name, ", ".join(SCHEDULES)))
    table = waves.read_wrdata(os.path.join(folder, name + "_q.txt"))
    expected = patterns.expected_reads(SCHEDULES[name](), ROW_WORDS.get(name))
    print("pattern_check: %d reads of the %s bench" % (len(expected), name))

    # Count the errors of the row bench, which writes no split file
    if name == "row":
        errors, compared = bit_errors(table, row_vdd(table), expected)
        print("bits_compared = %d" % compared)
        print("bit_errors = %d" % errors)
        return

    # Check the storage nodes, then count the errors
    split_mv, vdd, found = waves.read_numbers(os.path.join(folder, name + "_split.txt"), 3)
    nodes = patterns.NWORDS * patterns.NBITS
    print("pattern_check: %d of %d storage nodes found" % (found, nodes))
    if found != nodes:
        raise ValueError("the deck found %d of the %d storage nodes" % (found, nodes))
    if split_mv < vdd * 1000 / 4:
        raise ValueError("a storage node sits %.0f mV from mid-rail at the end, within "
                         "VDD/4" % split_mv)
    errors, compared = bit_errors(table, vdd, expected)
    print("bits_compared = %d" % compared)
    print("bit_errors = %d" % errors)


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2:
            raise ValueError("usage: pattern_check.py [SCHEDULE]")
        main(os.environ.get("SIGNOFF_DIR", "."), *sys.argv[1:])
    except (OSError, ValueError, KeyError) as e:
        print("pattern_check: %s" % e, file=sys.stderr)
        sys.exit(1)
