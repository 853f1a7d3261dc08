"""Bench schedule tests"""
import copy
import os
import re

import pytest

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


def test_standby_raises_write_lines_over_preset_zeros():
    cyc = patterns.standby_schedule()
    assert len(cyc) == 1
    last = cyc[-1]
    assert last["we"] == 0 and last["d"] == 0xFF and last["rea"] == 0 and last["reb"] == 0
    here = os.path.dirname(os.path.abspath(patterns.__file__))
    with open(os.path.join(here, "standby.sp")) as f:
        assert ".include benches/standby_ic.spice" in f.read()
    with open(os.path.join(here, "standby_ic.spice")) as f:
        text = f.read()
    assert text == patterns.preset_ic({w: 0 for w in range(16)}, "standby bench")
    assert text.count("_s)=0\n") == 128


def test_preset_sets_each_cell_as_its_word_holds_it():
    lines = patterns.preset_ic(patterns.checkerboard(), "x").splitlines()[2:]
    assert len(lines) == 128
    # word 0 holds 0x55: bit 0 is 1, bit 1 is 0
    assert lines[0] == ".ic v(xdut.xarr.xr0.xb0_s)={vdd}"
    assert lines[1] == ".ic v(xdut.xarr.xr0.xb1_s)=0"
    assert lines[8] == ".ic v(xdut.xarr.xr1.xb0_s)=0"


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


def power_window():
    return range(patterns.POWER_FIRST, patterns.POWER_FIRST + patterns.POWER_CYCLES)


def test_power_window_toggles_every_read_line_every_cycle():
    cycles = patterns.power_schedule()
    window = power_window()
    assert len(cycles) >= window.stop
    memory = patterns.checkerboard()
    lines = []
    for k, c in enumerate(cycles):
        read = []
        for enable, address in ((c["rea"], c["raa"]), (c["reb"], c["rab"])):
            if k >= window.start - 1:
                assert enable, "cycle %d: a port is disabled" % k
                assert address in memory, "cycle %d: word %d never written" % (k, address)
                assert not (c["we"] and address == c["wa"]), \
                    "cycle %d: word %d read as it is written" % (k, address)
            read.append(memory.get(address) if enable else 0)
        lines.append(read)
        if c["we"]:
            memory[c["wa"]] = c["d"]

        # Compare with the cycle before
        if k in window:
            assert c["raa"] != c["rab"], "cycle %d: both ports read one word" % k
            for port in (0, 1):
                assert lines[k][port] ^ lines[k - 1][port] == 0xFF, \
                    "cycle %d: port %s read lines hold still" % (k, "AB"[port])
    assert patterns.power_faults(cycles, memory=patterns.checkerboard()) == []
    # the lead cycles write what their words already hold
    for c in cycles[:patterns.POWER_FIRST]:
        assert c["we"] and c["d"] == patterns.checkerboard()[c["wa"]]


def test_power_window_writes_alternate_by_word_and_flip_cells():
    cycles = patterns.power_schedule()
    stored = patterns.checkerboard()
    for k, c in enumerate(cycles):
        if k in power_window():
            assert c["we"]
            assert c["d"] == cycles[k - 1]["d"] ^ 0xFF
            assert c["d"] == stored[c["wa"]] ^ 0xFF
        if c["we"]:
            stored[c["wa"]] = c["d"]


def test_power_bench_averages_the_window():
    here = os.path.dirname(os.path.abspath(patterns.__file__))
    with open(os.path.join(here, "power.sp")) as f:
        deck = f.read()
    assert ".include benches/power_stim.spice" in deck
    assert ".include benches/power_ic.spice" in deck
    assert "rise=%d " % patterns.POWER_FIRST in deck
    assert "rise=%d " % (patterns.POWER_FIRST + patterns.POWER_CYCLES) in deck
    assert "{18.25*tclk_ns*1n}" in deck
    with open(os.path.join(here, "power_ic.spice")) as f:
        assert f.read() == patterns.preset_ic(patterns.checkerboard(), "power bench")
    cycles = patterns.power_schedule()
    with open(os.path.join(here, "power_stim.spice")) as f:
        assert f.read() == patterns.stimulus_spice(cycles, "power bench", len(cycles))


def with_read(cycles, k, port, address):
    cycles = copy.deepcopy(cycles)
    cycles[k]["ra" + port] = address
    return cycles


def with_read_of(cycles, k, port, data):
    """The schedule with one port's read in cycle k moved to a free word holding data."""
    memory = patterns.checkerboard()
    for c in cycles[:k]:
        memory[c["wa"]] = c["d"]
    taken = {cycles[k]["wa"], cycles[k]["rab" if port == "a" else "raa"]}
    word = next(w for w in sorted(memory) if memory[w] == data and w not in taken)
    return with_read(cycles, k, port, word)


@pytest.mark.parametrize("port", ["a", "b"])
@pytest.mark.parametrize("end", ["first", "last"])
def test_power_faults_name_one_still_cycle(end, port):
    cycles = patterns.power_schedule()
    lines = patterns.read_lines(cycles, patterns.checkerboard())
    i = "ab".index(port)

    # Repeat the data of the cycle before the last, or read the first's a cycle early
    if end == "last":
        k = power_window()[-1]
        still = with_read_of(cycles, k, port, lines[k - 1][i])
    else:
        k = power_window()[0]
        still = with_read_of(cycles, k - 1, port, lines[k][i])
    assert patterns.power_faults(still, memory=patterns.checkerboard()) == [
        "cycle %d: port %s read lines 0xFF hold still" % (k, port.upper())]


def test_power_faults_name_one_still_line():
    def cycles(d2):
        table = [(0, 0x55, 0, 0, 0, 0), (1, 0xAA, 0, 0, 0, 0),
                 (2, d2, 1, 0, 1, 1), (3, d2 ^ 0xFF, 1, 1, 1, 2)]
        return [dict(we=1, wa=wa, d=d, rea=rea, raa=raa, reb=reb, rab=rab)
                for wa, d, rea, raa, reb, rab in table]
    assert patterns.power_faults(cycles(0x55), 3, 1) == []
    assert patterns.power_faults(cycles(0x54), 3, 1) == [
        "cycle 3: port B read lines 0x01 hold still"]


def test_power_faults_name_a_shared_word_a_read_of_the_written_word_and_a_blank_word():
    cycles = patterns.power_schedule()
    k = power_window()[3]
    c = cycles[k]
    preset = patterns.checkerboard()
    assert "cycle %d: both ports read word %d" % (k, c["rab"]) in \
        patterns.power_faults(with_read(cycles, k, "a", c["rab"]), memory=preset)
    assert "cycle %d: port B reads word %d as it is written" % (k, c["wa"]) in \
        patterns.power_faults(with_read(cycles, k, "b", c["wa"]), memory=preset)
    del preset[7]
    blank = [dict(c, we=0) if c["wa"] == 7 else c for c in cycles]
    faults = patterns.power_faults(with_read(blank, k, "a", 7), memory=preset)
    assert "cycle %d: port A reads word 7, never written" % k in faults


MACRO_BENCHES = ["pattern", "power", "standby", "disabled", "writehold", "access", "slowest"]


def bench_text(name):
    """A bench with its project includes read in, as signoff reads it."""
    here = os.path.dirname(os.path.abspath(patterns.__file__))
    root = os.path.dirname(here)
    with open(os.path.join(here, name)) as f:
        text = f.read()
    return re.sub(r"(?m)^\.include (benches/\S+)",
                  lambda match: bench_text(os.path.relpath(os.path.join(root, match[1]), here)),
                  text)


def macro_names(text):
    return re.findall(r"(?i)(?<![\w.])xdut\.[^\s()=,]*", text)


def saved(text):
    names = set()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line.lower().startswith(".save"):
            names.update(n.lower() for n in re.findall(r"v\(([^)]+)\)", line))
    return names


def test_storage_list_runs_word_by_word():
    here = os.path.dirname(os.path.abspath(patterns.__file__))
    with open(os.path.join(here, "storage_nodes.spice")) as f:
        text = f.read()
    assert text == patterns.storage_list()
    nodes = macro_names(text)
    assert nodes == patterns.storage_nodes() and len(nodes) == 128
    # words 0 and 1, which disabled and writehold judge, are the first 16
    assert all(re.match(r"xdut\.xarr\.xr[01]\.", node) for node in nodes[:16])
    assert not any(re.match(r"xdut\.xarr\.xr[01]\.", node) for node in nodes[16:])


@pytest.mark.parametrize("bench", MACRO_BENCHES)
def test_macro_bench_names_every_node_literally(bench):
    deck = bench_text(bench + ".sp")
    names = macro_names(deck)
    assert names
    assert [name for name in names if "$" in name] == []
    assert ".include benches/storage_nodes.spice" in open(
        os.path.join(os.path.dirname(os.path.abspath(patterns.__file__)), bench + ".sp")).read()
    assert "foreach node $storage_nodes" in deck
    assert 'echo "storage nodes found: $&found of 128"' in deck
    # a probe through a variable takes it only from a list of literal names
    for variable in re.findall(r"v\(\$(\w+)\)", deck):
        assert re.search(r"(?m)^\s*foreach %s (\$storage_nodes|(xdut\.\S+ ?)+)$" % variable, deck)


def test_access_probes_copy_saved_nodes():
    here = os.path.dirname(os.path.abspath(patterns.__file__))
    with open(os.path.join(here, "access_probes.spice")) as f:
        text = f.read()
    assert text == patterns.access_probes()
    deck = bench_text("access.sp")
    copies = re.findall(r"(?m)^let (\w+) = v\(([^)]+)\)$", text)
    words = len(patterns.ACCESS_WORDS)
    assert len(copies) == 16 + 2 * 2 * words + 8 * words + 32
    for _, node in copies:
        assert node.lower() in saved(deck), node
    assert ("out_a3", "xdut.xc3.oa") in copies and ("out_b7", "xdut.xc7.ob") in copies
    assert ("stored_13_2", "xdut.xarr.xr13.xb2_s") in copies


@pytest.mark.parametrize("bench", ["access", "slowest"])
def test_access_probe_words_are_the_saved_words(bench):
    deck = bench_text(bench + ".sp")
    for p in patterns.PORTS:
        words = {int(w) for w in re.findall(r"xdut\.xarr\.xr(\d+)\.xd%s_n" % p, " ".join(saved(deck)))}
        assert words == set(patterns.ACCESS_WORDS)


# ---- access benches
def test_address_unique_data():
    assert patterns.address_unique(7) == 0x78 and patterns.address_unique(8) == 0x87
    assert len({patterns.address_unique(w) for w in range(patterns.NWORDS)}) == patterns.NWORDS


@pytest.mark.parametrize("reads", [patterns.ACCESS_READS, patterns.SLOWEST_READS])
def test_timed_reads_flip_every_bit_of_both_ports(reads):
    memory = patterns.access_memory()
    timed = patterns.timed_cycles(reads, memory)
    assert timed
    for k in timed:
        for p in (0, 1):
            assert memory[reads[k][p]] ^ memory[reads[k - 1][p]] == 0xFF
    assert all(w in patterns.ACCESS_WORDS for pair in reads for w in pair)


def test_access_bench_times_the_slowest_pair_both_ways():
    reads = patterns.ACCESS_READS
    timed = [reads[k - 1:k + 1] for k in patterns.timed_cycles(reads, patterns.access_memory())]
    assert [(7, 7), (8, 8)] in timed and [(8, 8), (7, 7)] in timed
    # and the earlier pairs, both ports together and apart
    assert [(5, 5), (10, 10)] in timed and [(5, 5), (4, 13)] in timed
    assert len(timed) == 8


def test_slowest_bench_times_the_slices_read_alone():
    reads = patterns.SLOWEST_READS
    assert patterns.timed_cycles(reads, patterns.access_memory()) == [1]
    assert reads == [(8, 8), (7, 7)]


def test_a_read_that_keeps_a_bit_is_not_timed():
    # word 5 to 7 keeps most bits
    reads = [(5, 5), (7, 7), (8, 8)]
    assert patterns.timed_cycles(reads, patterns.access_memory()) == [2]


@pytest.mark.parametrize("bench, reads", [("access", patterns.ACCESS_READS),
                                          ("slowest", patterns.SLOWEST_READS)])
def test_access_bench_runs_its_cycles_from_stored_words(bench, reads):
    deck = bench_text(bench + ".sp")
    assert ".param ncycles=%d" % len(reads) in deck
    assert re.search(r"(?m)^\.tran \S+ \{ncycles\*tc\} 0 \{tstep\}$", deck)
    assert re.search(r"(?m)^\.param tstep=0\.1n$", deck)
    # no write: WE held low
    assert "VSWE SWE 0 PWL(0 0)" in deck
    timed = patterns.timed_cycles(reads, patterns.access_memory())
    assert "set access_cycles = ( %s )" % " ".join(map(str, timed)) in deck
    assert "let access_edges = %d" % (16 * len(timed)) in deck
    # every word's storage node starts as access_memory holds it
    memory = patterns.access_memory()
    for word in (7, 8, 5):
        for bit in range(patterns.NBITS):
            level = "{vdd}" if (memory[word] >> bit) & 1 else "0"
            assert ".ic v(xdut.xarr.xr%d.xb%d_s)=%s\n" % (word, bit, level) in deck
