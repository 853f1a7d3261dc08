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
pull-down in the first inverter, a transmission-gate feedback pass (an nMOS beside
the published pMOS, so a stored 0 is held at ground; 11 devices a cell, with WWLB
made once a row), high-Vt pull-ups for standby leakage, and a receiver skewed well below the read line's high.

## Block diagram

```
              WA[3:0]      RAA[3:0]     RAB[3:0]
                 |            |            |
CLK,WE,    +----------+ +----------+ +----------+
REA,REB -->| tl_adrv  | | tl_adrv  | | tl_adrv  |   true/complement address lines,
   |       | (write)  | | (port A) | | (port B) |   bit 0 gated by WEN / REA / REB
   v       +----------+ +----------+ +----------+
+-------+     |            |            |
|tl_ctrl|     v            v            v
+-------+  +---------------------------------------------------------+
 WEN,CKL,  | 16 x tl_row: 3 x tl_dec (NAND4 + driver: WWL, RWLA, RWLB)|
 CKLB,     |              8 x tl_bit (10T latch cell)                 |
 ENBA,ENBB |              1 x tl_wwlb (WWLB for the row)              |
           +---------------------------------------------------------+
   |          ^ WBL[7:0]          | RBLA[7:0]           | RBLB[7:0]
   |    +-----------+       +-----------+         +-----------+
D[7:0]->| 8 tl_wdrv |       | 8 tl_rx   |         | 8 tl_rx   |  skewed receiver,
        | latch+drv |       | + keeper, |         | + keeper, |  keeper, clamp
        +-----------+       |   clamp   |         |   clamp   |
                            +-----------+         +-----------+
                                  |                     |
                            +-----------+         +-----------+
                            | 8 tl_olat |--QA     | 8 tl_olat |--QB
                            +-----------+ [7:0]   +-----------+ [7:0]
```

Leaf blocks, one a file in `cells/`: tl_bit, tl_wwlb, tl_dec, tl_adrv, tl_ctrl, tl_wdrv,
tl_rx, tl_olat. A word row (tl_row) holds eight tl_bit, three tl_dec and one tl_wwlb,
which makes WWLB for the row's eight feedback gates. tl_row, tl_array and tonlatch are
regular netlists typed by `cells/netlists.py` from the leaf cells (their first lines
say so); tl_row is flat, so a storage node has one name (xb0_s) in the schematic and
in the extraction. The word row is drawn (`layout/tl_row.py`), and every macro bench
simulates its extraction in all 16 rows.

## Results

From the runs named in each row, on this tree; the datasheet ([doc/datasheet.md](doc/datasheet.md))
gives every row with its run and the model in full. "extracted" means the drawn word
row extracted by signoff (Magic, wiring capacitance) in all 16 rows, with the
periphery (tl_ctrl, tl_adrv, tl_wdrv, tl_rx, tl_olat) from its hand-written netlists
and estimated wires. "schematic" means a block bench on the hand-written leaf cells
with junction areas and estimated wire loads. "model" means the Python behavioural
model fitted by bench model at that corner. Mismatch rows use 200 fixed-seed samples.

| row (specification) | limit | figure | run |
|---|---|---|---|
| pattern_tt | 0 bit errors | 0 of 1088 bits | pattern, tt, extracted |
| pattern | 0 bit errors at every corner, extracted row | 0 at tt, ss_cold, ss_hot, ff_hot and fs_cold (1088 bits each, 128 of 128 storage nodes found) | pattern, each corner, extracted |
| read_access | <= 5 ns at 1.5 V, ss, -20 and 85 C, extracted | 2.32 ns (ss_cold), 1.88 ns (ss_hot) | access, extracted |
| write_flip | 2 ns pulse flips all 200 samples | 200 of 200 at ss_cold and at ss_hot | write, 200 samples a corner, schematic |
| hold margin, mean - 5 sigma | >= 250 mV | 472 mV (ss_cold: 524.3 mean, 10.45 sigma); 475 mV (ss_hot: 522.6, 9.42) | hold, 200 samples a corner, schematic |
| read-line margin, mean - 5 sigma | >= 120 mV | 263 mV (334.8 mean, 14.39 sigma) | readline, ss_cold, 200 samples, schematic |
| standby | <= 5 uA at 1.95 V, ff, 85 C | 0.193 uA | standby, ff_hot, extracted |
| supply current | <= 200 uA at 1.8 V, tt, 50 MHz | 117.5 uA | power, tt, extracted |
| row_function | 0 bit errors at every corner, drawn row extracted | 0 of 192 bits at tt, ss_cold, ss_hot, ff_hot and fs_cold | row, each corner, extracted |
| model_read_access | <= 15 % at each corner | 4.1 % (tt), 2.1 % (ss_cold), 0.4 % (ss_hot), 8.1 % (ff_hot), 4.1 % (fs_cold) | model, each corner, model against extracted |
| stretch: pattern at 1.4 V | 0 bit errors | 0 at ss_cold and ss_hot (and at tt, ff_hot, fs_cold) | pattern, vdd = 1.4, extracted |
| stretch: pattern at 100 MHz | 0 bit errors | 0 at ss_cold and ss_hot (and at tt, ff_hot, fs_cold) | pattern, tclk_ns = 10, extracted |

The drawn row has zero DRC errors in the kit's KLayout deck and in Magic's full rules,
and its extraction matches the schematic in netgen (tonlatch_row, drc and lvs). The
project's own rows: write-hold case (R1) 0 bit errors, WBL held 9.7 ns after the
write wordline falls (writehold, tt, extracted); disabled port (R3) 0 bit errors, its
read lines at most 14.8 mV above ground while port B toggles (disabled, tt,
extracted; 0.07 mV on the schematic, the rest is coupling from port B's read line
beside it and its wordline above); the model's failure probability of a cell at
1.5 V, -20 C, at most 0.001 ppm: write 5.2e-14 ppm (model, ss_cold), read 1.8e-70
ppm (model, fs_cold). The three planted faults are caught: a feedback nMOS gated by WWL
(write_flip missed at ss_cold and ss_hot), a write pass at minimum width (the model's
write failure at ss_cold rises to 3902 ppm) and a via2 left out of the row (LVS
fails). `signoff/pending` holds one row: signoff extracts the drawn row at one
wiring capacitance whatever the corner's cap, so the estimated wires, which follow the
kit's capacitance corner, stand in (crossings, "tool:").

## Commands

Needs the tools of this machine's image: ngspice, the sky130A kit under `PDK_ROOT`,
Python 3 with pytest, a Python with the klayout module in `PYTHON_EXE` (it draws the
row), and `signoff`, the project's sign-off command, which runs KLayout, Magic and
netgen on the drawn row. signoff judges every row of the specification; its last line
is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every
failure is on the list in `signoff/pending`).

Main job, the drawn row and the whole-macro pattern at the typical corner on its
extraction (about 4 minutes):

    make

Tests (the project's own measurement code; `.ci/run` calls this, draws the row, then
runs `signoff run` whole on both configurations and prints `signoff/pending`):

    make test

One bench at one corner while designing: `make sim BENCH=access CORNER=ss_cold`
(`SAMPLES=20` for a mismatch run). The drawn row alone: `make layout`, then
`signoff run signoff/tonlatch_row.toml`. The whole sign-off: `make signoff`. The
crossing corners, outside CI: `make crossings` (table in `doc/crossings.md`).

The behavioural model at one corner: `make sim BENCH=model CORNER=ss_cold` (78
nominal runs, two at once, about 3 minutes); it prints its figures and writes
model.json in its run folder.

The datasheet's plots and model tables are made from named runs, outside CI, by

    signoff sim signoff/tonlatch.toml hold --corner ss_cold --samples 0 --out build/d/hold0
    signoff sim signoff/tonlatch.toml access model --corner tt,ss_cold,ss_hot,ff_hot,fs_cold --out build/d/all
    signoff sim signoff/tonlatch.toml readline --corner ss_cold --out build/d/readline
    signoff sim signoff/tonlatch.toml hold write --corner ss_cold,ss_hot --out build/d/sampled
    python3 doc/plots.py --hold build/d/hold0 --readline build/d/readline \
        --access build/d/all --model build/d/all/spec/model \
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

Inputs change after CLK rises and are stable for the rest of the cycle. While CLK is
high the wordlines decode, the read lines develop and both latch sets hold; while CLK
is low the write-data latches pass D to the write lines, the write wordline of WA is
high (WE = 1), and the output latches pass this cycle's read. CLK rise ends the write
and closes the output latches; read data are taken at the next rising edge (one cycle
of latency). A read of the word being written in the same cycle is undefined.
Standby: clock stopped high, WE = REA = REB = 0.

## Drawn row

![tl_row, WWLB driver and the first bit cells](doc/tl_row.png)

![tl_row, whole](doc/tl_row_whole.png)

`layout/tl_row.py` draws one word row with klayout.db: the three decoders at the left
end, the WWLB inverter, then the eight bit cells, all drawn alike in the same
orientation. The row is 55.93 um x 4.10 um between rail centres (229.3 um2, 28.7 um2 a
bit; a bit cell is 5.16 um x 4.10 um, 21.2 um2). signoff reports tl_row.area_um2 =
247.96, the bounding box with the well and implant overhang: 31.0 um2 a bit. For
comparison, a register file built from sky130_fd_sc_hd latches takes about 30 um2 a
bit in cells alone. Rows abut on their rails (mirrored in pairs) and on the bit lines
(WBL, RBLA, RBLB in metal 2, vertical); the wordlines run in metal 3 over the cells.
The twelve decoder inputs are metal-1 pins at the decoder end, since the address-line
bus and its taps stay in tl_array. The pictures are made by `make pictures`
(`layout/plot_row.py`).

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE, the reason for each size beside the
  device; `netlists.py` types the levels above (`tl_row`, `tl_array`, `tonlatch`).
- `layout/`: `tl_row.py`, the drawn word row (klayout.db); `plot_row.py`, its pictures.
- `benches/`: plain ngspice decks, one a bench; `patterns.py` generates the stimuli
  (`*_stim.spice`) and the storage-node save list; `pattern_check.py` counts bit errors.
- `signoff/`: `tonlatch.toml` (cells, benches, faults, the project's own rows)
  including the locked `tonlatch.limits.toml`; `tonlatch_row.toml` (the drawn row, its
  bench and fault) including the locked `tonlatch_row.limits.toml`; `pending`, what is
  not met or not built yet, a row each: a `tonlatch:CHECK:ITEM` key for an item that
  signoff runs and that fails, a key without a colon for a part not built yet; a
  reason that starts with "tool:" marks what signoff itself cannot judge, with the
  project's stand-in.
- `model/`: `tonlatch_model.py`, the behavioural model (its equations in the
  docstring); `run_model.py`, bench model, which fits it from nominal block runs at a
  corner; `read_slice.sp`, the read path it times.
- `crossings/`: the crossing-corner runs, outside CI, and their configuration.
- `tests/`: pytest for the project's own code (`cases/`, its inputs); `faults/`, the
  planted faults, each a patch that signoff applies to a copy.
- `doc/`: the datasheet (`datasheet.md`) and the script of its plots (`plots.py`),
  design notes (each failure: symptom, cause, fix), the design review table
  (`design_review.rst`), the crossings table and the row's pictures.
