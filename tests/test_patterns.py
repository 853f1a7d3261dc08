"""Bench schedule tests"""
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


def test_row_schedule_reads():
    exp = patterns.expected_reads(patterns.row_schedule(), [patterns.ROW_WORD])
    assert exp == [(0, 0), (0xA5, 0xA5), (None, None), (0x5A, 0x5A), (0x5A, 0x5A),
                   (0, 0x5A), (0x5A, 0)]


def test_row_schedule_compares_only_its_row_or_a_disabled_port():
    cycles = patterns.row_schedule()
    exp = patterns.expected_reads(cycles, [patterns.ROW_WORD])
    for c, read in zip(cycles, exp):
        for enable, address, byte in ((c["rea"], c["raa"], read[0]),
                                      (c["reb"], c["rab"], read[1])):
            if byte is not None:
                assert address == patterns.ROW_WORD or not enable
            if not enable:
                assert byte == 0


def test_row_schedule_flips_every_read_line_after_the_rewrite():
    # the read of the rewritten word follows read lines left at the old data
    exp = patterns.expected_reads(patterns.row_schedule(), [patterns.ROW_WORD])
    assert exp[3][0] == exp[1][0] ^ 0xFF and exp[3][1] == exp[1][1] ^ 0xFF


def test_row_schedule_writes_the_other_word_opposite_to_the_row():
    cycles = patterns.row_schedule()
    other = [c for c in cycles if c["we"] and c["wa"] != patterns.ROW_WORD]
    assert len(other) == 1
    assert other[0]["rea"] and other[0]["reb"]
    assert other[0]["raa"] == other[0]["rab"] == patterns.ROW_WORD
    assert other[0]["wa"] ^ patterns.ROW_WORD == 0xF
    stored = [c["d"] for c in cycles if c["we"] and c["wa"] == patterns.ROW_WORD][-1]
    assert other[0]["d"] == stored ^ 0xFF


def test_read_of_a_word_without_row_is_none_only_when_words_are_given():
    cycles = [dict(we=1, wa=3, d=0x0F, rea=0, raa=3, reb=0, rab=3),
              dict(we=0, wa=3, d=0x0F, rea=1, raa=3, reb=1, rab=3)]
    assert patterns.expected_reads(cycles)[1] == (0x0F, 0x0F)
    assert patterns.expected_reads(cycles, [5])[1] == (None, None)
