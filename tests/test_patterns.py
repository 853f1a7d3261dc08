"""Tests of the benches' schedules: the pattern reads every word through both ports
with both data, and each port sees opposite data in consecutive reads; the stimulus
text follows the schedule."""
import re

import patterns


def test_every_word_read_both_ports_both_data():
    seen = set()
    for c, (qa, qb) in zip(patterns.schedule(), patterns.expected_reads()):
        if c["rea"]:
            seen.add(("a", c["raa"], qa))
        if c["reb"]:
            seen.add(("b", c["rab"], qb))
    for w in range(16):
        for port in "ab":
            assert (port, w, 0x55) in seen and (port, w, 0xAA) in seen


def test_consecutive_reads_toggle_every_line():
    exp = patterns.expected_reads()
    cyc = patterns.schedule()
    toggles = sum(1 for k in range(1, len(exp))
                  if cyc[k]["rea"] and cyc[k - 1]["rea"] and exp[k][0] == exp[k - 1][0] ^ 0xFF)
    assert toggles >= 25


def test_expected_read_is_last_write():
    exp = patterns.expected_reads()
    # cycle 1 port A reads word 0 written with 0x55 in cycle 0; cycle 17 reads word 0
    # rewritten with the inverse in cycle 16
    assert exp[1][0] == 0x55
    assert exp[17][0] == 0xAA
    assert exp[0] == (0, 0)                     # both ports disabled in cycle 0


def test_pwl_changes_only_where_level_changes():
    text = patterns.pwl([0, 0, 1, 1, 0])
    times = re.findall(r"\{(\d+)\*tclk_ns", text)
    assert times == ["2", "2", "4", "4"]
    assert text.startswith("PWL(0 0 ")


def test_standby_writes_zeros_then_high_write_lines():
    cyc = patterns.standby_schedule()
    assert all(c["we"] == 1 and c["d"] == 0 for c in cyc[:16])
    assert sorted(c["wa"] for c in cyc[:16]) == list(range(16))
    last = cyc[-1]
    assert last["we"] == 0 and last["d"] == 0xFF and last["rea"] == 0 and last["reb"] == 0


def test_clock_stops_high():
    text = patterns.clock_pwl(3)
    assert text.rstrip(")").endswith("{vdd}")
    assert text.count(" 0 ") >= 3
