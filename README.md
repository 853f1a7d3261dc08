# tonlatch

tonlatch is a 16-word x 8-bit register file with one write port and two independent
read ports, hard IP on SKY130 (sky130A, 1.8 V devices) at transistor level. It serves
the pixel-statistics block of an image-sensor chip, where two readers fetch a stored
gain or threshold word in the same cycle. Supply 1.5 to 1.95 V, -20 to 85 C.

The bit cell is the published ten-transistor latch with buffered read ports ("4-Bit
SRAM Memory Cell"): two cross-coupled inverters hold the bit, a pMOS pass opens the
feedback loop during a write, an nMOS pass forces the data in, and an inverting read
buffer drives two nMOS read passes. In SKY130 at low supply, slow and cold, the read
line's high (a threshold under the rail) and the single-nMOS write fail first; the
design answers with low-Vt (nfet_01v8_lvt) write and read passes and a low-Vt
pull-down in the first inverter, the write pass and that pull-down at L = 0.18 um,
where the kit's low-Vt nMOS leaks a tenth of what it does at 0.15 um, a
transmission-gate feedback pass (an nMOS beside the published pMOS, so a stored 0 is
held at ground; 12 devices a cell, the pull-down in two fingers, with WWLB made once
a row), high-Vt pull-ups for standby leakage, and a receiver skewed well below the
read line's high.

## Floorplan

The whole macro is drawn: 64.81 um x 84.47 um, 5,474.5 um2, 42.8 um2 a bit (x to the
right, y up, in the LEF's coordinates; the array's lower-left corner at 2.90, 18.44).

```
x:  0    2.90      18.63                                          61.91     64.81
    +----+---------+-------------------------------------------------+----+  84.47
    |    | 3 x tl_dec, tl_wwlb | 8 x tl_bit                  word 15 |    |
    | VDD| each port's 8 address lines (metal 2) over its decoder    |VSS |
    | VSS|   16 x tl_row, 59.01 x 4.11 um, mirrored in pairs,        |VDD |
    |    |   a row's address its via pattern                   word 0|    |
    |    +---------+-------------------------------------------------+    |  18.44
    |    | tl_addr | 8 x tl_col, 5.19 x 18.44 um each: tl_wdrv,      |    |
    |    | 15.73 x | tl_rx (A), tl_rx (B), tl_olat (A), tl_olat (B), |    |
    |    | 18.44   | WBL, RBLA, RBLB straight down in metal 2        |    |
    +----+---------+-------------------------------------------------+----+  0
           pins: CLK WE REA REB   D[i] QA[i] QB[i] under slice i, metal 2
                 WA RAA RAB, metal 2
```

Power: metal-4 stripes 1.0 um wide over the whole height, VDD at x 0 to 1.00 and
63.81 to 64.81, VSS at 1.40 to 2.40 and 62.41 to 63.41; every metal-1 rail of the rows
and the periphery reaches both ends and climbs to its own stripes.

- tl_addr: tl_ctrl (clock buffers, WEN, the clamp enables) and three tl_adrv (true and
  complement lines of each port; bit 0 gated by WEN, REA or REB), under the decoders.
  Its outputs go up as the rows' address lines and along the periphery as the latch
  clocks and clamp enables, four metal-3 tracks in the order CKL, ENBA, CKLB, ENBB.
- tl_col: one bit column's periphery at the bit pitch, mirrored as the bits are: the
  write-data latch and driver (tl_wdrv), a skewed receiver with keeper and clamp for
  each read port (tl_rx, KEEPB = VSS) and an output latch for each (tl_olat).
- tl_row: eight tl_bit, three tl_dec (NAND4 and wordline driver: WWL, RWLA, RWLB) and
  one tl_wwlb, which makes WWLB for the row's eight feedback gates.

Leaf blocks, one a file in `cells/`: tl_bit, tl_wwlb, tl_dec, tl_adrv, tl_ctrl, tl_wdrv,
tl_rx, tl_olat. tl_row, tl_array, tl_col, tl_addr and tonlatch are regular netlists
typed by `cells/netlists.py` from the leaf cells (their first lines say so); tl_row is
flat, so a storage node has one name (xb0_s) in the schematic and in the row's
extraction. Every block is drawn (`layout/`), and every macro bench simulates the
whole macro's flat extraction, where that node is xarr_xr5_xb0_s.

## Results

From the runs named in each row, on this tree (`.ci/run` on clean clones of commits
8fe84e7, 444efa6, cc3f49c and af14656, which printed the same figures, of 11c906e,
which printed the same but for the rows it changed: read_access, model_read_access,
the slowest read and wirecap, and of 85746b2, which printed 11c906e's but for
model_read_access, the slowest read and wirecap, which now time the slowest read from
word 8 held since the start against a slice fitted at three supplies; unless the row
says otherwise); the datasheet ([doc/datasheet.md](doc/datasheet.md))
gives every row with its run and the model in full. "extracted macro" means the whole
drawn macro extracted flat by signoff (Magic, wiring capacitance: rows, address block
and column slices). "extracted row" means the drawn word row alone. "schematic" means a
block bench on the hand-written leaf cells with junction areas and estimated wire
loads. "model" means the Python behavioural model fitted by bench model (read access)
or bench failure (failure probability) at that corner. Mismatch rows use 200 fixed-seed samples.

| row (specification) | limit | figure | run |
|---|---|---|---|
| pattern_tt | 0 bit errors | 0 of 1088 bits | pattern, tt, extracted macro |
| pattern | 0 bit errors at every corner | 0 at tt, ss_cold, ss_hot, ff_hot and fs_cold (1088 bits each, 128 of 128 storage nodes found) | pattern, each corner, extracted macro |
| read_access | <= 5 ns at 1.5 V, ss, -20 and 85 C | 3.02 ns (ss_cold), 2.22 ns (ss_hot), both ports from word 8 to 7; the plan's budget of 2.6 ns at ss_cold is missed (signoff/pending) | access, extracted macro |
| write_flip | 2 ns pulse flips all 200 samples | 200 of 200 at ss_cold and at ss_hot | write, 200 samples a corner, extracted row (bit 0 of the drawn row under test) |
| hold margin, mean - 5 sigma | >= 250 mV | 472 mV (ss_cold: 517.3 mean, 9.05 sigma); 476 mV (ss_hot: 512.9, 7.36) | hold, 200 samples a corner, schematic |
| read-line margin, mean - 5 sigma | >= 120 mV | 241 mV (316.2 mean, 14.99 sigma) | readline, ss_cold, 200 samples, schematic (the receiver as drawn, four fingers) |
| standby | <= 5 uA at 1.95 V, ff, 85 C | 0.183 uA | standby, ff_hot, extracted macro |
| supply current | <= 200 uA at 1.8 V, tt, 50 MHz | 157.3 uA; the plan's budget of 150 uA is missed (signoff/pending) | power, tt, extracted macro |
| row_function | 0 bit errors at every corner, drawn row extracted | 0 of 192 bits at tt, ss_cold, ss_hot, ff_hot and fs_cold | row, each corner, extracted row |
| macro_function | 0 bit errors at every corner, the drawn macro alone | 0 of 224 bits at tt, ss_cold, ss_hot, ff_hot and fs_cold (128 of 128 storage nodes found) | macro, each corner, extracted macro |
| model_read_access | <= 15 % at each corner | 3.3 % (tt), 1.7 % (ss_cold), 2.9 % (ss_hot), 4.5 % (ff_hot) over the transistors, 2.0 % under (fs_cold) | model, each corner, model against the extracted macro's slowest read (both ports from word 8 to 7) |
| stretch: pattern at 1.4 V | 0 bit errors | 0 at ss_cold and ss_hot | pattern, vdd = 1.4, extracted macro |
| stretch: pattern at 100 MHz | 0 bit errors | 0 at ss_cold and ss_hot | pattern, tclk_ns = 10, extracted macro |

The drawn macro has zero DRC errors in the kit's KLayout deck and in Magic's full
rules, its extraction matches its schematic in netgen (2,569 devices and 42 ports), and
its LEF passes signoff's lef check (tonlatch_macro: drc, lvs, lef). So do the drawn
row and a stack of four rows mirrored in pairs (tonlatch_row: 128 and 512 devices).
signoff's DRC passed a drawing that broke the kit's front-end rules on gates and their
Vt implants (design notes, note 33), so `make rules` (`layout/front_end.py`, in CI)
checks them flat on the row, the stack and the macro: diffusion 0.25 um past a gate (poly.7), hvtp and lvtn 0.18 um
around the gates they mark and 0.18 um clear of the others (hvtp.3, hvtp.4, lvtn.3a,
lvtn.4b), and lvtn 0.38 um from hvtp (lvtn.9). It finds 0 breaks over the macro's
2,888 gates.
The project's own rows: write-hold case (R1) 0 bit errors, WBL held 9.7 ns after the
write wordline falls (writehold, tt, extracted macro); disabled port (R3) 0 bit errors,
its read lines at most 17.5 mV above ground while port B toggles (disabled, tt,
extracted macro); a stored 0 under a high WBL (R5) under 0.001 mV (hold, nominal,
ss_cold and ss_hot, schematic); the model's threshold sigma against the kit's own
spread (R24), 0 of 14 device sizes outside 3 standard errors (sigmas, tt, 200
instances a size); standby within the whole macro's share (R26), 0.183 uA against 0.3
uA (standby, ff_hot, extracted macro); the model's read access against the slowest
read, both ports from word 8 to 7 (R28, goal model_slowest_error_pct), 2.0 % under,
2.368 against 2.416 ns (slowest and model, fs_cold, extracted macro); the model's failure probability of a cell at
1.5 V, -20 C, at most 0.001 ppm, each taken at its boundary with the kit's own
mismatch (design notes, note 22): write beta 7.30 sigma (write of 1) and 11.57 sigma
(write of 0) on the drawn row's bit, so the row prints the floor of 1e-12 a boundary,
2e-06 ppm (failure, ss_cold), and importance sampling at the write of 1's boundary
gives 8.0e-08 +- 2.9e-08 ppm (`make characterise`, ss_cold; a boundary over 9 sigma is
not sampled); read beta 16.44 sigma, 1e-06 ppm, the floor (failure, fs_cold). A linear tail
put the landed cell's write at 5.2e-14 ppm, while its boundary lay at 5.16 sigma, 0.12
ppm; the write pass and I1's pull-down were widened for it (design notes, note 14),
and once more when the drawn row's wiring put the write of 1 at 5.84 sigma (note 23).
The four planted faults are caught: a feedback nMOS gated by WWL (row r5_stored_0: a
stored 0 no longer held at ground in hold at ss_cold), a write pass at minimum width
(bench failure's write boundary at ss_cold falls to 1.15 sigma, 125,600 ppm), a via2 left
out of the row and one row of the macro tapping a wrong address line (LVS fails in
both). A planted bit cell whose lvtn reaches only 0.14 um past its gates makes the
front-end check fail on the drawn row (128 lvtn.4b breaks; `tests/test_front_end.py`
applies the patch to a copy). `signoff/pending` holds nine rows: a tool row (signoff extracts at one wiring
capacitance whatever the corner's cap: crossings, "tool:"; its stand-in, bench wirecap,
scales the extracted macro's capacitors by the kit's sw_fox_cap of the corner's cap
section and reads 3.33 ns on the slowest read at ss_cold with the wiring x1.19, row
wirecap_access, against 5 ns) and three of the plan's budgets that the drawn macro
misses, read access at ss_cold (3.02 ns against 2.6 ns), supply current (157.3 uA
against 150 uA) and the nominal write's settle at ss_cold (1.05 ns against 1.0 ns),
each with the attempts made (design notes, notes 26, 29 and 23). Five rows without a
colon name the plan's views and modes (its section 7) that are not built yet: input
timing, the Verilog view, write-through, retention and the march self-test.

## Commands

Needs the tools of this machine's image: ngspice, the sky130A kit under `PDK_ROOT`,
Python 3 with pytest, a Python with the klayout module in `PYTHON_EXE` (it draws the
row and the macro and writes the LEF), and `signoff`, the project's sign-off command,
which runs KLayout, Magic and netgen on the drawn row and the drawn macro. signoff judges every row of the specification; its last line
is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every
failure is on the list in `signoff/pending`).

Main job: draw the row and the macro, then the pattern bench at the typical corner on
the whole macro's extraction (about 4 minutes):

    make

Tests (the project's own measurement code; `.ci/run` calls this, draws the row and
the macro, checks their front-end rules (`make rules`), then runs `signoff run` whole
on the three configurations and prints `signoff/pending`):

    make test

`make test` installs pytest and matplotlib with pip where they are missing, then runs
the tests. It works with an empty HOME, and it fails when no test runs. `.ci/run`
prints each bench's and fault's core-seconds (the wall time of each run, at least its
core time, since every run is one thread), the CPU of each `signoff run`, and the
whole run's CPU in core-minutes, measured over every child process; the run fails
over the budget of 170 core-minutes. Like the Makefile, it puts ngspice's heap on
transparent huge pages (GLIBC_TUNABLES=glibc.malloc.hugetlb=1), which saves about 6 %
of a whole-macro deck's CPU. On a clean clone of 2de2325 it took 141.5 core-minutes and
1434 s on 8 cores, within the budget, the three configurations SIGNOFF PASS (tonlatch
128.0, tonlatch_macro 7.9, tonlatch_row 5.3). By bench, in core-seconds: pattern 3574
(its longest run 446 s), write 1290, model 561, readline 480, macro 435, access 414,
hold 375, row 296, power 271, failure 240, the fault write_pass_minimum 159, standby
63, wirecap 59, slowest 47. Earlier clean-clone runs on the way, with the same
figures: 21c3278 158.3, 85746b2 151.4, and 867459c 166.0, where the model still ran
three processes a corner; the CI run on record of 83f08fa took 196.9, over the
budget. The machine's pace moves such a figure by up to a quarter from one run to the
next (design notes, notes 34 and 35).

One bench at one corner while designing: `make sim BENCH=access CORNER=ss_cold`
(`SAMPLES=20` for a mismatch run). The drawn row alone: `make layout`, then
`signoff run signoff/tonlatch_row.toml`; the drawn macro with its LEF and bench macro:
`signoff run signoff/tonlatch_macro.toml` (DRC and LVS of the whole macro take
seconds: `--only drc,lvs,lef`). The kit's front-end rules on gates and their Vt implants,
on the row, the stack and the macro: `make rules` (its last line is
`FRONT-END PASS` or `FRONT-END FAIL`). The whole sign-off: `make signoff`. The pictures:
`make pictures`. The crossing corners, outside CI: `make crossings` (table in
`doc/crossings.md`, last made before the macro was drawn; see `signoff/pending`).

The behavioural model at one corner: `make sim BENCH=model CORNER=ss_cold` (read access,
the read slice fitted at three supplies against the whole macro's slowest read) and
`make sim BENCH=failure CORNER=ss_cold` (each failure probability at its boundary, at
its row's corner: 82 runs at ss_cold, 21 at fs_cold). In CI each computes only what its
rows read, one ngspice process at a time, since signoff already fills the cores; a
search's points share one process. Each prints its figures and writes model.json in
its run folder. The model's characterisation, the
curves against supply, every corner's boundaries with importance sampling, the read
slice at five supplies, the hold margin and sigma, runs outside CI:

    make characterise

One ngspice run of the whole extracted macro holds about 1.8 GB (an access run).
Running `make characterise` and the access runs below at the same time ran this 23 GB
machine out of memory once (one ngspice run killed), so run them one after another, as
listed.

The datasheet's plots and model tables are made from named runs, outside CI, by

    make characterise
    signoff sim signoff/tonlatch.toml hold --corner ss_cold --samples 0 --out build/d/hold0
    signoff sim signoff/tonlatch.toml access --corner tt,ss_cold,ss_hot,ff_hot,fs_cold --out build/d/all
    signoff sim signoff/tonlatch.toml readline --corner ss_cold --out build/d/readline
    signoff sim signoff/tonlatch.toml hold write --corner ss_cold,ss_hot --out build/d/sampled
    python3 doc/plots.py --hold build/d/hold0 --readline build/d/readline \
        --access build/d/all --model build/characterise/spec/characterise \
        --sigmas build/d/sampled build/d/readline

`--hold` runs a copy of the nominal hold deck with its curves written out, `--model`
takes the folder of the model bench's CORNER/model.json files and prints the model
tables, and `--sigmas` compares the model's sigmas with the 200-sample runs. The
script prints what it read and each figure it drew, and fails on a missing or garbled
input.

## Pins and cycle

| pin | dir | meaning |
|---|---|---|
| CLK | in | clock; writes in the low phase; output latches transparent in the low phase |
| WE | in | write enable |
| WA[3:0], D[7:0] | in | write address and data |
| REA, REB | in | read-port enables; a disabled port reads 0 (its read lines are clamped) |
| RAA[3:0], RAB[3:0] | in | read addresses, static (no clock) to the output latch input |
| QA[7:0], QB[7:0] | out | output latches: the stored bit, true polarity |
| VDD, VSS | | one 1.5 to 1.95 V supply |

Every signal pin is a metal-2 shape on the bottom edge, and VDD and VSS are metal-4
stripes at both ends; the datasheet's section "Drawn macro" gives each pin's x and y,
its metal and its antenna area, and the LEF is `lef/tonlatch.lef`.

Inputs change 1.0 ns or more after CLK rises (the only timing characterised; inputs that
change with the CLK rise write wrong data at ff_hot) and are stable for the rest of the
cycle. While CLK is high the wordlines decode, the read lines develop and both latch
sets hold; while CLK is low the write-data latches pass D to the write lines, the write
wordline of WA is high (WE = 1), and the output latches pass this cycle's read. CLK rise
ends the write and closes the output latches; read data are taken at the next rising
edge (one cycle of latency). A read of the word being written in the same cycle is
undefined. Standby: clock stopped high, WE = REA = REB = 0.

## Drawn macro

![tonlatch, the whole macro](doc/tonlatch.png)

![bits 0 and 1: their column slices with the read gap, under the first row](doc/tl_col.png)

`layout/tonlatch.py` places the drawn blocks and draws only straight wires at fixed
tracks: the rows, the address block and the slices, the periphery's bands and buses
across the read gaps, the rails' ends and via stacks, the power stripes and the pin
labels. The periphery is four rows of 4.5 um under the array, their rails centred on
their edges (the top one shared with word 0); `layout/floorplan.py` holds the rails,
the edge profile of wells and implants that every periphery block draws across its
width, and the bus tracks. Each column line runs unbroken in metal 2 from the top row
into its slice, and each address line from its driver up through all 16 rows. The
whole macro passes DRC (the kit's KLayout deck and Magic's full rules) and LVS (2,888
devices extracted), and its LEF abstract is true of it (`signoff run
signoff/tonlatch_macro.toml`). The datasheet ([doc/datasheet.md](doc/datasheet.md),
"Drawn macro") gives the pin table with x and y, the LEF and how you connect power.
The worst read-to-write coupling of the whole extraction is RBLA(n) to its own WBL(n),
0.657 fF; no read line couples more than 0.005 fF to another column's write line
(`layout/couplings.py` on `signoff extract signoff/tonlatch_macro.toml tonlatch`).

## Drawn row

![tl_row, WWLB driver and the first bit cells](doc/tl_row.png)

![tl_row, whole](doc/tl_row_whole.png)

![tl_row, its three decoders with the address lines over them](doc/tl_row_decoders.png)

`layout/tl_row.py` draws one word row with klayout.db: the three decoders at the left
end, the WWLB inverter, then the eight bit cells, drawn alike, every other one mirrored
so that like column lines face each other at the cell edges (WBL0 RBLA0 RBLB0 | gap |
RBLB1 RBLA1 WBL1 | WBL2 ...), with a 0.44 um gap where two read lines would face. The
row is 59.01 um x 4.11 um between rail centres (242.5 um2, 30.3 um2 a bit; a bit cell is
5.19 um x 4.11 um, 21.3 um2, and a pair of columns 10.82 um). The row's height is set by
the write pass and I1's fingers, 1.47 um each, which stand vertically in the cell
(design notes, note 23). signoff reports tl_row.area_um2 = 279.34, the bounding box
with the well and implant overhang: 34.9 um2 a bit. For comparison, a register file built from sky130_fd_sc_hd latches takes
about 30 um2 a bit in cells alone.

Taps, contacts, li and the metal-1 rails are centred on the row's top (VDD) and bottom
(VSS) edges, so rows mirrored in pairs share them. The column lines (WBL, RBLA, RBLB)
run vertically in metal 2 through the row, and so do each port's eight address lines
(true and complement of four bits), over that port's own decoder at a 0.40 um pitch.
Each decoder input is a metal-1 track under them, so a row's address is only a pattern
of vias: `layout/tl_row.py --address=N` draws them, and the bare row has none (its
decoder inputs and its 24 address lines are separate ports). The wordlines run in
metal 3 over the cells. A stack of four rows, mirrored in pairs and tapping every true
(words 15) and every complement line (words 0), is drawn as well (tl_row_stack) and
judged by DRC and LVS with the row. In the extracted row no read line couples to
another column's write line (the landed row had 0.403 fF a row from RBLB(n) to
WBL(n+1)); the largest read-to-write coupling left is RBLA(n) to its own WBL(n),
0.037 fF a row, and the facing read lines RBLB(n) and RBLB(n+1) couple 0.23 fF a row
across their gap (design notes, note 19). The pictures are made by `make pictures` (`layout/plot_row.py`,
`layout/plot_macro.py`).

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE, the reason for each size beside the
  device; `netlists.py` types the levels above (`tl_row`, `tl_array`, `tonlatch`).
- `layout/`: one klayout.db script a drawn block, `tl_row.py` (the word row and the
  four-row stack), `tl_col.py`, `tl_addr.py` and `tonlatch.py` (the macro, which
  places them), with `floorplan.py`, the periphery's rails, bands and buses they
  share; `front_end.py`, the check of the kit's front-end rules on gates and their
  Vt implants; `lef.py`, the LEF abstract; `pin_table.py`, the datasheet's pin table;
  `couplings.py`, the read-to-write coupling of an extraction; `plot_row.py` and
  `plot_macro.py`, the pictures.
- `lef/`: `tonlatch.lef`, the committed abstract (signoff checks it equals the one
  `make layout` writes; `make lef` renews it).
- `benches/`: plain ngspice decks, one a bench; `patterns.py` generates the stimuli
  (`*_stim.spice`), the stored words (`*_ic.spice`), the access benches' timed cycles
  (`*_timing.spice`) and the macro's literal probe names (`storage_saves.spice`,
  `storage_nodes.spice`, `access_probes.spice`, `access_saves.spice`), which signoff
  renames on the flat extraction; the two access benches (`access.sp`, `slowest.sp`)
  share their testbench (`access_tb.spice`) and their measurement
  (`access_measure.spice`); `pattern_check.py` counts bit errors.
- `signoff/`: `tonlatch.toml` (cells, benches, faults, the project's own rows)
  including the locked `tonlatch.limits.toml`; `tonlatch_row.toml` (the drawn row, its
  bench and fault) including the locked `tonlatch_row.limits.toml`;
  `tonlatch_macro.toml` (the drawn macro with its LEF, the macro bench at the five
  corners and the layout fault; no locked file of its own); `pending`, what is
  not met or not built yet, a row each: a `tonlatch:CHECK:ITEM` key for an item that
  signoff runs and that fails, a key without a colon for a part not built yet; a
  reason that starts with "tool:" marks what signoff itself cannot judge, with the
  project's stand-in.
- `model/`: `tonlatch_model.py`, the behavioural model (its equations in the
  docstring); `run_model.py`, benches model and failure, which fit it from nominal
  block runs at a corner and find each failure at its boundary; `read_slice.sp`, the
  read path it times.
- `crossings/`: the crossing-corner runs, outside CI, and their configuration.
- `tests/`: pytest for the project's own code (`cases/`, its inputs); `faults/`, the
  planted faults, each a patch that signoff applies to a copy.
- `doc/`: the datasheet (`datasheet.md`) and the script of its plots (`plots.py`),
  design notes (each failure: symptom, cause, fix), the design review table
  (`design_review.rst`), the crossings table and the row's pictures.
