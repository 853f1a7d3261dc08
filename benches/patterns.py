"""The access patterns of tonlatch's whole-macro benches, in one place.

The pattern bench writes a checkerboard and then its inverse to all 16 words at one
write a cycle, and reads every word through both ports, overlapped with the writes:
in cycle k the write port writes word k mod 16, port A reads word (k - 1) mod 16 and
port B reads word (k - 2) mod 16. The written data alternate by word (0x55, 0xAA), so
each port reads opposite data in consecutive cycles and every read line toggles.
A port with nothing written to read yet is disabled; a disabled port reads 0 (its read
lines are clamped low).

Timing (tonlatch's cycle): every input changes EDGE_DELAY_NS after CLK rises; CLK is
high for the first half of a cycle. The output latches close at each CLK rise, so the
read of cycle k is sampled at the rising edge that ends cycle k.

The standby bench's schedule (standby_schedule) writes the worst-leakage pattern: 0 to
every word, read back as 0 through both ports, then a low phase with WE = 0 and D = 0xFF
(so every write line is high over stored zeros, design review R5) and both read ports
disabled (read lines clamped, R3); the clock then stops high.

This module makes the stimuli (stimulus_spice; `python3 benches/patterns.py` writes
benches/pattern_stim.spice and benches/standby_stim.spice) and the expected read data
(expected_reads), so each deck and its checker cannot disagree about the schedule. The
short cases of design review R1 (writehold_schedule) and R3 (disabled_schedule) have
their stimuli here too. It
also writes benches/storage_saves.spice, the .save list of every storage node.
"""

NWORDS = 16
NBITS = 8
WRITE_CYCLES = 2 * NWORDS          # a checkerboard, then its inverse
NCYCLES = WRITE_CYCLES + 2         # two more cycles let port B read the last word
EDGE_DELAY_NS = 1.0                # input change after CLK rise
RAMP_PS = 100                      # source edge, 0 to 100 %
SOURCE_OHMS = 50


def written_data(k):
    """Data written in cycle k: 0x55 for even words, 0xAA for odd, inverted from the
    second pass on."""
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


def standby_schedule():
    """Zeros written to all 16 words (read back through both ports, same word on both),
    then one cycle with WE = 0, D = 0xFF and both ports disabled."""
    cycles = []
    for k in range(NWORDS):
        rd = 1 if k >= 1 else 0
        cycles.append(dict(we=1, wa=k, d=0x00, rea=rd, raa=(k - 1) % NWORDS,
                           reb=rd, rab=(k - 1) % NWORDS))
    cycles.append(dict(we=0, wa=NWORDS - 1, d=0xFF, rea=0, raa=NWORDS - 1,
                       reb=0, rab=NWORDS - 1))
    return cycles


def writehold_schedule():
    """Design review R1: word 0 written with 0x55, then the data inverted 1 ns after
    the CLK rise that ends that write (writing word 1 in the next cycle)."""
    return [dict(we=1, wa=0, d=0x55, rea=0, raa=0, reb=0, rab=0),
            dict(we=1, wa=1, d=0xAA, rea=0, raa=0, reb=0, rab=0),
            dict(we=0, wa=1, d=0xAA, rea=1, raa=0, reb=1, rab=1)]


def disabled_schedule():
    """Design review R3: words 0 and 1 written with 0xFF and 0x00; then port A disabled
    while port B reads 0, 1, 0, 1 (every read line of port B toggles)."""
    cycles = [dict(we=1, wa=0, d=0xFF, rea=0, raa=0, reb=0, rab=0),
              dict(we=1, wa=1, d=0x00, rea=0, raa=0, reb=0, rab=0)]
    for k in range(4):
        cycles.append(dict(we=0, wa=1, d=0x00, rea=0, raa=0, reb=1, rab=k % 2))
    return cycles


ROW_WORD = 5                       # the row bench's one row
OTHER_WORD = 10                    # every address bit opposite to ROW_WORD's
ROW_DATA = 0xA5


def row_schedule():
    """The row bench: ROW_WORD written with ROW_DATA and read through both ports, then
    written with the inverse while both ports read OTHER_WORD, which has no row there,
    so their read lines keep ROW_DATA and every one of them flips on the next read of
    ROW_WORD. Then OTHER_WORD is written with ROW_DATA, every write line opposite to the
    stored bit, while both ports read ROW_WORD, and each port is disabled in turn (at
    ROW_WORD's address) while the other reads it."""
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


def expected_reads(cycles=None, words=None):
    """For each cycle, the bytes that QA and QB must hold once its read is latched:
    the last data written to the word before that cycle, or 0 for a disabled port.
    words: the words that have a row in the bench (default all); an enabled read of
    any other word is not compared, and its byte is None."""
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
    """A PWL source text for one pin: level levels[k] from EDGE_DELAY_NS after the
    rise of cycle k, with a RAMP_PS edge; times follow the deck's tclk_ns."""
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
    """CLK for ncycles cycles (high, then low from half a cycle), then high for good:
    the clock stops high after the rise that ends the last cycle."""
    half = RAMP_PS / 2
    points = ["0 {vdd}"]
    for k in range(ncycles):
        points.append("{(%d+0.5)*tclk_ns*1n-%gp} {vdd} {(%d+0.5)*tclk_ns*1n+%gp} 0"
                      % (k, half, k, half))
        points.append("{%d*tclk_ns*1n-%gp} 0 {%d*tclk_ns*1n+%gp} {vdd}"
                      % (k + 1, half, k + 1, half))
    return "PWL(" + " ".join(points) + ")"


def stimulus_spice(cycles, title, clock_cycles):
    """Every input pin's source (a PWL through SOURCE_OHMS), CLK included."""
    lines = ["* Generated by benches/patterns.py (python3 benches/patterns.py); do not edit.",
             "* Stimulus of the %s: %d cycles of inputs and %d of clock, every input"
             % (title, len(cycles), clock_cycles),
             "* through %d ohm with %d ps edges, changing %g ns after CLK rises; CLK high"
             % (SOURCE_OHMS, RAMP_PS, EDGE_DELAY_NS),
             "* for the first half of a cycle. Needs .param vdd and tclk_ns."]
    lines.append("VSCLK SCLK 0 %s" % clock_pwl(clock_cycles))
    lines.append("RSCLK SCLK CLK %d" % SOURCE_OHMS)
    for name, levels in pin_levels(cycles).items():
        lines.append("VS%s S%s 0 %s" % (name, name, pwl(levels)))
        lines.append("RS%s S%s %s %d" % (name, name, name, SOURCE_OHMS))
    return "\n".join(lines) + "\n"


def storage_nodes():
    """The storage node S of every cell of the macro XDUT, row by row (design review R9:
    tl_row is flat, so bit b's S is the row's net xbB_s)."""
    return ["xdut.xarr.xr%d.xb%d_s" % (r, b) for r in range(NWORDS) for b in range(NBITS)]


def storage_saves():
    """.save lines for the storage node S of every cell of the macro (instance XDUT),
    for the benches' end-of-run split check (design review R2)."""
    lines = ["* Generated by benches/patterns.py (python3 benches/patterns.py); do not edit.",
             "* Saves the storage node S of every cell of the macro XDUT (16 x 8), by its",
             "* name in the flat row (xb0_s), which the extracted row keeps."]
    nodes = ["v(%s)" % node for node in storage_nodes()]
    for i in range(0, len(nodes), 4):
        lines.append(".save " + " ".join(nodes[i:i + 4]))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import os
    here = os.path.dirname(os.path.abspath(__file__))
    with open(os.path.join(here, "pattern_stim.spice"), "w") as f:
        # one more clock cycle than inputs: the last read is held a half cycle longer
        f.write(stimulus_spice(schedule(), "pattern bench", NCYCLES + 1))
    with open(os.path.join(here, "standby_stim.spice"), "w") as f:
        f.write(stimulus_spice(standby_schedule(), "standby bench", len(standby_schedule())))
    with open(os.path.join(here, "writehold_stim.spice"), "w") as f:
        f.write(stimulus_spice(writehold_schedule(), "write-hold case (R1)", 4))
    with open(os.path.join(here, "disabled_stim.spice"), "w") as f:
        f.write(stimulus_spice(disabled_schedule(), "disabled-port case (R3)",
                               len(disabled_schedule()) + 1))
    with open(os.path.join(here, "row_stim.spice"), "w") as f:
        f.write(stimulus_spice(row_schedule(), "row bench", len(row_schedule()) + 1))
    with open(os.path.join(here, "storage_saves.spice"), "w") as f:
        f.write(storage_saves())
