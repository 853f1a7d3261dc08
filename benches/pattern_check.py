"""Post-processing of the whole-macro benches and the row bench: counts the bit errors
at the output latches against the data written.

Usage: pattern_check.py [SCHEDULE], SCHEDULE one of pattern (default), writehold,
disabled, row (benches/patterns.py). Reads, from the run folder ($SIGNOFF_DIR, else the
current folder):
  SCHEDULE_q.txt      ngspice wrdata (single scale, with names): time, CLK, QA0-7, QB0-7
                      (the row bench adds VDD)
  SCHEDULE_split.txt  "<smallest storage-node split from mid-rail, mV> <VDD at the end, V>
                      <storage nodes found>"
Prints `bit_errors = N` (and the number of bits compared). Exits non-zero, printing
nothing under a figure's name, where an input is missing or garbled, the run ends
before the schedule does, the deck found fewer than all 128 storage nodes (design
review R9), or a storage node sits within VDD/4 of mid-rail at the end (R2).

The row bench sees the drawn row through its ports only, the same on the schematic and
on the extraction, so it writes no split file: its VDD comes from the q file, and a
cell left near mid-rail shows up as bit errors in the reads that follow its write. Its
reads of OTHER_WORD, which has no row in that bench, are not compared.

Sampling: the read of cycle k is latched at the CLK rise that ends cycle k. Q is read
at that rise (the integrator's edge) and again SAMPLE_BEFORE_FALL_NS before the next
CLK fall, when the latches reopen; a bit counts as an error if either sample differs
from the data written (or from 0 for a disabled port) by being on the wrong side of
VDD/2, or is within VDD/10 of mid-rail.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import patterns  # noqa: E402
import waves     # noqa: E402

SAMPLE_BEFORE_FALL_NS = 0.2


def bit_errors(table, vdd, expected):
    """table: dict of name -> list (time, CLK, QA0..QB7); expected: list of (qa, qb)
    bytes, one a cycle, None where a read is not compared. Returns (errors, bits
    compared)."""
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
             "row": patterns.row_schedule}

# Benches with fewer rows than words
ROW_WORDS = {"row": [patterns.ROW_WORD]}


def row_vdd(table):
    """The supply at the end of the row bench's run, from its q file."""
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
    if name == "row":
        errors, compared = bit_errors(table, row_vdd(table), expected)
        print("bits_compared = %d" % compared)
        print("bit_errors = %d" % errors)
        return
    split_mv, vdd, found = waves.read_numbers(os.path.join(folder, name + "_split.txt"), 3)
    nodes = patterns.NWORDS * patterns.NBITS
    print("pattern_check: %d of %d storage nodes found" % (found, nodes))
    if found != nodes:
        raise ValueError("the deck found %d of the %d storage nodes (design review R9)"
                         % (found, nodes))
    if split_mv < vdd * 1000 / 4:
        raise ValueError("a storage node sits %.0f mV from mid-rail at the end, within "
                         "VDD/4 (design review R2)" % split_mv)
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
