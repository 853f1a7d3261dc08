"""tonlatch bench schedules"""
import os
import re

NWORDS = 16
NBITS = 8
WRITE_CYCLES = 2 * NWORDS          # a checkerboard, then its inverse
NCYCLES = WRITE_CYCLES + 2         # two more cycles let port B read the last word
EDGE_DELAY_NS = 1.0                # input change after CLK rise
RAMP_PS = 100                      # source edge, 0 to 100 %
SOURCE_OHMS = 50
POWER_LEAD = 2                     # cycles of the fill kept before the window
POWER_FIRST = POWER_LEAD           # averaged from this CLK rise
POWER_CYCLES = 16                  # to the 18th
ACCESS_WORDS = (4, 5, 7, 8, 10, 13)  # the words the access benches read
PORTS = "ab"


def written_data(k):
    """0x55 or 0xAA by word, inverted in the second pass."""
    even = (k % 2 == 0)
    inverse = k >= NWORDS
    return 0x55 if even != inverse else 0xAA


def schedule():
    """Per cycle: WE, WA, D, REA, RAA, REB, RAB (integers)."""
    cycles = []
    for k in range(NCYCLES):
        we = 1 if k < WRITE_CYCLES else 0
        wa = k % NWORDS if we else (WRITE_CYCLES - 1) % NWORDS
        d = written_data(k) if we else written_data(WRITE_CYCLES - 1)
        rea = 1 if 1 <= k <= WRITE_CYCLES else 0
        reb = 1 if 2 <= k <= WRITE_CYCLES + 1 else 0
        raa = (k - 1) % NWORDS
        rab = (k - 2) % NWORDS
        cycles.append(dict(we=we, wa=wa, d=d, rea=rea, raa=raa, reb=reb, rab=rab))
    return cycles


def next_word(memory, data, after, taken):
    """The first word past after, around the array, that holds data and is not taken."""
    for step in range(1, NWORDS + 1):
        word = (after + step) % NWORDS
        if memory.get(word) == data and word not in taken:
            return word
    raise ValueError("no free word holds 0x%02X" % data)


def checkerboard():
    """Every word as the first pass writes it: the power bench's starting state."""
    return {w: written_data(w) for w in range(NWORDS)}


def power_schedule():
    """A checkerboard, then its inverse with reads that flip every read line.

    The inverse starts one word on, so the written data keep alternating. In it each
    port steps forward to the next word holding the inverse of its last read. The
    bench starts from the checkerboard (power_ic.spice) and keeps only the fill's last
    POWER_LEAD cycles, which write the data that their words already hold.
    """
    cycles = []
    memory = {}
    last = (0, 0)
    for k in range(NWORDS + POWER_CYCLES):
        # Fill every word, reading one and two words behind
        if k < NWORDS:
            c = dict(we=1, wa=k, d=written_data(k), rea=int(k >= 1), raa=(k - 1) % NWORDS,
                     reb=int(k >= 2), rab=(k - 2) % NWORDS)

        # Invert every word, stepping each port to the opposite data
        else:
            wa = (k + 1) % NWORDS
            c = dict(we=1, wa=wa, d=written_data(wa) ^ 0xFF, rea=1, reb=1)
            before = cycles[-1]
            c["raa"] = next_word(memory, last[0] ^ 0xFF, before["raa"], {wa})
            c["rab"] = next_word(memory, last[1] ^ 0xFF, before["rab"], {wa, c["raa"]})

        cycles.append(c)
        last = tuple(memory[address] if enable else 0
                     for enable, address in ((c["rea"], c["raa"]), (c["reb"], c["rab"])))
        memory[c["wa"]] = c["d"]
    return cycles[NWORDS - POWER_LEAD:]


def read_lines(cycles, memory=None):
    """Each port's read-line byte in every cycle, None where it is undefined; memory
    is what the words hold at the start."""
    memory = dict(memory or {})
    out = []
    for c in cycles:
        lines = []
        for enable, address in ((c["rea"], c["raa"]), (c["reb"], c["rab"])):
            if not enable:
                lines.append(0)        # clamped low
            elif address not in memory or (c["we"] and address == c["wa"]):
                lines.append(None)
            else:
                lines.append(memory[address])
        out.append(tuple(lines))
        if c["we"]:
            memory[c["wa"]] = c["d"]
    return out


def power_faults(cycles, first=POWER_FIRST, count=POWER_CYCLES, memory=None):
    """What keeps a cycle of the window from moving every read and write line; memory
    is what the words hold at the start."""
    if len(cycles) < first + count:
        return ["the schedule ends at cycle %d, inside the window" % len(cycles)]
    faults = []
    lines = read_lines(cycles, memory)
    for k in range(first, first + count):
        c, before = cycles[k], cycles[k - 1]

        # Check the write
        if not c["we"]:
            faults.append("cycle %d: no write" % k)
        elif c["d"] != before["d"] ^ 0xFF:
            faults.append("cycle %d: written data not the inverse of the last" % k)

        # Check the reads
        if c["raa"] == c["rab"]:
            faults.append("cycle %d: both ports read word %d" % (k, c["raa"]))
        ports = (("A", c["rea"], c["raa"]), ("B", c["reb"], c["rab"]))
        for i, (port, enable, address) in enumerate(ports):
            if not enable:
                faults.append("cycle %d: port %s disabled" % (k, port))
            elif c["we"] and address == c["wa"]:
                faults.append("cycle %d: port %s reads word %d as it is written"
                              % (k, port, address))
            elif lines[k][i] is None:
                faults.append("cycle %d: port %s reads word %d, never written"
                              % (k, port, address))
            elif lines[k - 1][i] is None:
                faults.append("cycle %d: port %s follows an undefined read" % (k, port))
            else:
                still = ~(lines[k][i] ^ lines[k - 1][i]) & 0xFF
                if still:
                    faults.append("cycle %d: port %s read lines 0x%02X hold still"
                                  % (k, port, still))
    return faults


def standby_schedule():
    """Write lines high over zeros, which the bench starts from (standby_ic.spice)."""
    return [dict(we=0, wa=NWORDS - 1, d=0xFF, rea=0, raa=NWORDS - 1,
                 reb=0, rab=NWORDS - 1)]


def preset_ic(memory, title):
    """.ic of every cell's S, holding memory's words from the start.

    The operating point sets SB and F from S. Each node that .ic holds slows every
    iteration of the whole macro's operating point, so S alone is held.
    """
    lines = ["* %s: the words stored at the start" % title, "* Generated by benches/patterns.py"]
    for r in range(NWORDS):
        for b in range(NBITS):
            bit = (memory[r] >> b) & 1
            lines.append(".ic v(xdut.xarr.xr%d.xb%d_s)=%s" % (r, b, "{vdd}" if bit else "0"))
    return "\n".join(lines) + "\n"


def writehold_schedule():
    """Data inverted 1 ns after the CLK rise that ends a write."""
    return [dict(we=1, wa=0, d=0x55, rea=0, raa=0, reb=0, rab=0),
            dict(we=1, wa=1, d=0xAA, rea=0, raa=0, reb=0, rab=0),
            dict(we=0, wa=1, d=0xAA, rea=1, raa=0, reb=1, rab=1)]


def disabled_schedule():
    """Port A disabled while port B toggles every read line."""
    cycles = [dict(we=1, wa=0, d=0xFF, rea=0, raa=0, reb=0, rab=0),
              dict(we=1, wa=1, d=0x00, rea=0, raa=0, reb=0, rab=0)]
    for k in range(4):
        cycles.append(dict(we=0, wa=1, d=0x00, rea=0, raa=0, reb=1, rab=k % 2))
    return cycles


ROW_WORD = 5                       # the row bench's one row
OTHER_WORD = 10                    # every address bit opposite to ROW_WORD's
ROW_DATA = 0xA5


def row_schedule():
    """One row written, read, rewritten and disturbed."""
    inverse = ROW_DATA ^ 0xFF
    row, other = ROW_WORD, OTHER_WORD
    table = [
        # we  wa     d         rea raa    reb rab
        (1, row, ROW_DATA, 0, row, 0, row),
        (0, row, ROW_DATA, 1, row, 1, row),
        (1, row, inverse, 1, other, 1, other),
        (0, row, inverse, 1, row, 1, row),
        (1, other, ROW_DATA, 1, row, 1, row),
        (0, other, ROW_DATA, 0, row, 1, row),
        (0, other, ROW_DATA, 1, row, 0, row),
    ]
    return [dict(we=we, wa=wa, d=d, rea=rea, raa=raa, reb=reb, rab=rab)
            for we, wa, d, rea, raa, reb, rab in table]


MACRO_WORDS = {0: 0x3C, 5: 0xA5, 10: 0x5A, 15: 0xC3}


def macro_schedule():
    """Four words written, each read back by port A the next cycle and port B the one after.

    The words go 0, 5, 10, 15, so every address bit of a read port changes from one
    read to the next, and each bit of the data is written both ways.
    """
    words = list(MACRO_WORDS)
    cycles = []
    for k in range(len(words) + 3):
        write = k < len(words)
        a, b = k - 1, k - 2
        cycles.append(dict(we=1 if write else 0, wa=words[min(k, len(words) - 1)],
                           d=MACRO_WORDS[words[min(k, len(words) - 1)]],
                           rea=1 if 0 <= a < len(words) + 1 else 0, raa=words[a % len(words)],
                           reb=1 if 0 <= b < len(words) else 0, rab=words[b % len(words)]))
    return cycles


def macro_preset():
    """The macro bench's stored words at the start: each word it writes holds the
    inverse of its data, so every write flips its cells; the others a checkerboard."""
    memory = checkerboard()
    memory.update({w: d ^ 0xFF for w, d in MACRO_WORDS.items()})
    return memory


def expected_reads(cycles=None, words=None):
    """QA and QB bytes of each cycle, None where a word has no row."""
    cycles = schedule() if cycles is None else cycles
    memory = {}
    out = []
    for c in cycles:
        read = []
        for enable, address in ((c["rea"], c["raa"]), (c["reb"], c["rab"])):
            if not enable:
                read.append(0)
            elif words is not None and address not in words:
                read.append(None)
            else:
                read.append(memory[address])
        out.append(tuple(read))
        if c["we"]:
            memory[c["wa"]] = c["d"]   # written in this cycle's low phase
    return out


def pin_levels(cycles):
    """Each input pin's logic level in every cycle, pin name -> list of 0/1."""
    pins = {"WE": [c["we"] for c in cycles],
            "REA": [c["rea"] for c in cycles],
            "REB": [c["reb"] for c in cycles]}
    for i in range(4):
        pins["WA%d" % i] = [(c["wa"] >> i) & 1 for c in cycles]
        pins["RAA%d" % i] = [(c["raa"] >> i) & 1 for c in cycles]
        pins["RAB%d" % i] = [(c["rab"] >> i) & 1 for c in cycles]
    for j in range(NBITS):
        pins["D%d" % j] = [(c["d"] >> j) & 1 for c in cycles]
    return pins


def pwl(levels):
    """PWL text for one pin, one level a cycle."""
    def lvl(b):
        return "{vdd}" if b else "0"
    points = ["0 %s" % lvl(levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t0 = "{%d*tclk_ns*1n+%gn}" % (k, EDGE_DELAY_NS)
            t1 = "{%d*tclk_ns*1n+%gn+%dp}" % (k, EDGE_DELAY_NS, RAMP_PS)
            points.append("%s %s %s %s" % (t0, lvl(levels[k - 1]), t1, lvl(levels[k])))
    return "PWL(" + " ".join(points) + ")"


def clock_pwl(ncycles):
    """CLK for ncycles cycles, then stopped high."""
    half = RAMP_PS / 2
    points = ["0 {vdd}"]
    for k in range(ncycles):
        points.append("{(%d+0.5)*tclk_ns*1n-%gp} {vdd} {(%d+0.5)*tclk_ns*1n+%gp} 0"
                      % (k, half, k, half))
        points.append("{%d*tclk_ns*1n-%gp} 0 {%d*tclk_ns*1n+%gp} {vdd}"
                      % (k + 1, half, k + 1, half))
    return "PWL(" + " ".join(points) + ")"


def stimulus_spice(cycles, title, clock_cycles):
    """Every input pin's source, CLK included."""
    lines = ["* %s stimulus" % title, "* Generated by benches/patterns.py"]
    lines.append("VSCLK SCLK 0 %s" % clock_pwl(clock_cycles))
    lines.append("RSCLK SCLK CLK %d" % SOURCE_OHMS)
    for name, levels in pin_levels(cycles).items():
        lines.append("VS%s S%s 0 %s" % (name, name, pwl(levels)))
        lines.append("RS%s S%s %s %d" % (name, name, name, SOURCE_OHMS))
    return "\n".join(lines) + "\n"


def storage_nodes():
    """S of every cell of XDUT by its flat-row name, row by row."""
    return ["xdut.xarr.xr%d.xb%d_s" % (r, b) for r in range(NWORDS) for b in range(NBITS)]


def storage_saves():
    """.save lines for every storage node."""
    lines = ["* Storage-node saves", "* Generated by benches/patterns.py",
             "* The extracted row keeps the flat-row names (xb0_s)."]
    nodes = ["v(%s)" % node for node in storage_nodes()]
    for i in range(0, len(nodes), 4):
        lines.append(".save " + " ".join(nodes[i:i + 4]))
    return "\n".join(lines) + "\n"


def storage_list():
    """A control-section list of every storage node, word by word."""
    lines = ["* Storage-node list", "* Generated by benches/patterns.py",
             "* signoff renames these literal names once the macro is extracted, but not",
             "* a name built in a loop. Words 0 and 1 are the first 16.",
             "set storage_nodes = ("]
    nodes = storage_nodes()
    for i in range(0, len(nodes), NBITS):
        lines.append("+ " + " ".join(nodes[i:i + NBITS]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def access_probes():
    """The access bench's nodes as vectors named by port, word and bit."""
    lines = ["* Access-bench probes", "* Generated by benches/patterns.py",
             "* signoff renames these literal names once the macro is extracted; the",
             "* bench's loops then build only the names of these copies."]

    # Address lines
    lines.append("* Address lines")
    for p in PORTS:
        for sense in "tc":
            for i in range(4):
                lines.append("let address_%s%s%d = v(xdut.%s%s%d)" % (p, sense, i, p, sense, i))

    # Decoders and wordlines
    lines.append("* Decoder outputs and wordlines")
    for p in PORTS:
        for w in ACCESS_WORDS:
            lines.append("let nand_%s%d = v(xdut.xarr.xr%d.xd%s_n)" % (p, w, w, p))
            lines.append("let wordline_%s%d = v(xdut.xarr.xr%d.rwl%s)" % (p, w, w, p))

    # Storage nodes
    lines.append("* Storage nodes")
    for w in ACCESS_WORDS:
        for b in range(NBITS):
            lines.append("let stored_%d_%d = v(xdut.xarr.xr%d.xb%d_s)" % (w, b, w, b))

    # Read lines and receiver outputs
    lines.append("* Read lines and receiver outputs")
    for p in PORTS:
        for j in range(NBITS):
            lines.append("let readline_%s%d = v(xdut.rbl%s%d)" % (p, j, p, j))
            lines.append("let out_%s%d = v(xdut.xc%d.o%s)" % (p, j, j, p))
    return "\n".join(lines) + "\n"


def address_unique(word):
    """A word's own byte, its address then its complement: 7 holds 0x78, 8 holds 0x87."""
    return (word << 4) | (~word & 0xF)


def access_memory():
    """The access benches' stored words: address-unique data, but 0x55 in word 5 and
    0xAA in words 4, 10 and 13, so that every read they time flips every bit."""
    memory = {w: address_unique(w) for w in range(NWORDS)}
    memory.update({5: 0x55, 4: 0xAA, 10: 0xAA, 13: 0xAA})
    return memory


# Words of ports A and B, a cycle each; the first cycle holds the stored reads
ACCESS_READS = [(5, 5), (10, 10), (5, 5), (4, 13), (5, 5), (13, 4), (5, 5),
                (7, 7), (8, 8), (7, 7)]
# Both ports from word 8 to 7, where every address bit changes: the access bench's
# slowest edge, and the read the model's slice times
SLOWEST_READS = [(8, 8), (7, 7)]


def access_schedule(reads):
    """Reads only: no write, both ports enabled."""
    return [dict(we=0, wa=0, d=0, rea=1, raa=a, reb=1, rab=b) for a, b in reads]


def timed_cycles(reads, memory):
    """The cycles whose reads the bench times: both ports change word and every bit
    of each port's read flips."""
    return [k for k in range(1, len(reads))
            if all(memory[reads[k][p]] ^ memory[reads[k - 1][p]] == 0xFF for p in (0, 1))]


def access_stimulus(reads, title):
    """Every input pin's source and the run's length in cycles."""
    return (stimulus_spice(access_schedule(reads), title, len(reads))
            + ".param ncycles=%d\n" % len(reads))


def access_timing(reads, title):
    """The control section's list of timed cycles and its count of edges."""
    cycles = timed_cycles(reads, access_memory())
    return "\n".join([
        "* %s: the cycles timed" % title, "* Generated by benches/patterns.py",
        "set access_cycles = ( %s )" % " ".join(str(k) for k in cycles),
        "let access_edges = %d" % (len(cycles) * len(PORTS) * NBITS)]) + "\n"


def access_saves():
    """.save lines for every node that the access probes copy, but the storage nodes,
    which storage_saves.spice holds."""
    stored = {"v(%s)" % node for node in storage_nodes()}
    nodes = [node for node in re.findall(r"= (v\([^)]+\))$", access_probes(), re.MULTILINE)
             if node not in stored]
    lines = ["* Access-bench saves", "* Generated by benches/patterns.py"]
    for i in range(0, len(nodes), 4):
        lines.append(".save " + " ".join(nodes[i:i + 4]))
    return "\n".join(lines) + "\n"


def write(here, name, text):
    path = os.path.join(here, name)
    with open(path, "w") as f:
        f.write(text)
    print("patterns: wrote %s" % path)


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))

    # Write the stimuli
    # The pattern bench gets one more clock cycle, which holds its last read longer.
    write(here, "pattern_stim.spice",
          stimulus_spice(schedule(), "pattern bench", NCYCLES + 1))
    # The power bench's clock stops high at its 18th rise, which ends the window.
    power = power_schedule()
    faults = power_faults(power, memory=checkerboard())
    if faults:
        raise SystemExit("patterns: power schedule: " + "; ".join(faults))
    write(here, "power_stim.spice", stimulus_spice(power, "power bench", len(power)))
    write(here, "power_ic.spice", preset_ic(checkerboard(), "power bench"))
    write(here, "standby_stim.spice",
          stimulus_spice(standby_schedule(), "standby bench", len(standby_schedule())))
    write(here, "standby_ic.spice", preset_ic({w: 0x00 for w in range(NWORDS)}, "standby bench"))
    write(here, "writehold_stim.spice",
          stimulus_spice(writehold_schedule(), "write-hold bench", 4))
    write(here, "disabled_stim.spice",
          stimulus_spice(disabled_schedule(), "disabled-port bench",
                         len(disabled_schedule()) + 1))
    write(here, "row_stim.spice",
          stimulus_spice(row_schedule(), "row bench", len(row_schedule()) + 1))
    write(here, "macro_stim.spice",
          stimulus_spice(macro_schedule(), "macro bench", len(macro_schedule()) + 1))
    write(here, "macro_ic.spice", preset_ic(macro_preset(), "macro bench"))

    # Write the save list and the probe names
    write(here, "storage_saves.spice", storage_saves())
    write(here, "storage_nodes.spice", storage_list())
    write(here, "access_probes.spice", access_probes())
    write(here, "access_saves.spice", access_saves())

    # Write the access benches' reads
    memory = access_memory()
    write(here, "access_ic.spice", preset_ic(memory, "access benches"))
    for name, reads in (("access", ACCESS_READS), ("slowest", SLOWEST_READS)):
        write(here, "%s_stim.spice" % name, access_stimulus(reads, "%s bench" % name))
        write(here, "%s_timing.spice" % name, access_timing(reads, "%s bench" % name))
