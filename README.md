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
 ENBA,ENBB +---------------------------------------------------------+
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

Leaf blocks, one a file in `cells/`: tl_bit, tl_dec, tl_adrv, tl_ctrl, tl_wdrv, tl_rx,
tl_olat. The levels above (tl_row, tl_array, tonlatch) are SPICE files that the benches
include.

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

## Results

From one whole `signoff run signoff/tonlatch.toml` on this tree (13 min 25 s on
8 cores). "schematic" means the hand-written leaf netlists with junction areas and
estimated wire loads: no layout is drawn yet, so nothing here is extracted. Mismatch
rows use 200 fixed-seed samples.

| row (specification) | limit | figure | run |
|---|---|---|---|
| pattern_tt | 0 bit errors | 0 of 1088 bits | pattern, tt, schematic |
| pattern | 0 bit errors at every corner, extracted row | 0 at tt, ss_cold, ss_hot, ff_hot, fs_cold | pattern, each corner, schematic (extracted row not built) |
| read_access | <= 5 ns at 1.5 V, ss, -20 and 85 C, extracted | 2.30 ns (ss_cold), 1.82 ns (ss_hot) | access, schematic (not extracted) |
| write_flip | 2 ns pulse flips all 200 samples | 200 of 200 at ss_cold and at ss_hot | write, 200 samples a corner, schematic |
| hold margin, mean - 5 sigma | >= 250 mV | 472 mV (ss_cold: 524.3 mean, 10.45 sigma); 475 mV (ss_hot: 522.6, 9.42) | hold, 200 samples a corner, schematic |
| read-line margin, mean - 5 sigma | >= 120 mV | 269 mV (339.7 mean, 14.15 sigma) | readline, ss_cold, 200 samples, schematic |
| standby | <= 5 uA at 1.95 V, ff, 85 C | 0.51 uA | standby, ff_hot, schematic |
| supply current | <= 200 uA at 1.8 V, tt, 50 MHz | 112.2 uA | power, tt, schematic |
| model_read_access | <= 15 % | not built (pending) | none |
| stretch: pattern at 1.4 V | 0 bit errors | 0 at ss_cold and ss_hot | pattern, vdd = 1.4, schematic |
| stretch: pattern at 100 MHz | 0 bit errors | 0 at ss_cold and ss_hot | pattern, tclk_ns = 10, schematic |

The project's own rows for the design review's findings (tt in CI): write-hold case
(R1) 0 bit errors, WBL held 9.8 ns after the write wordline falls (writehold, tt,
schematic); disabled port (R3) 0 bit errors, its read lines within 0.05 mV of ground
(disabled, tt, schematic). What is not met or not built yet is listed in
`signoff/pending`: the model, the drawn and extracted word row, the datasheet and the
planted faults.

## Commands

Needs the tools of this machine's image: ngspice, the sky130A kit under `PDK_ROOT`,
Python 3 with pytest, and `signoff`, the project's sign-off command. signoff judges
every row of the specification; its last line is the verdict, and only
`SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is on the list in
`signoff/pending`).

Main job, the whole-macro pattern at the typical corner (about 3 minutes):

    make

Tests (the project's own measurement code; `.ci/run` calls this, then `signoff run`
whole and prints `signoff/pending`):

    make test

One bench at one corner while designing: `make sim BENCH=access CORNER=ss_cold`
(`SAMPLES=20` for a mismatch run). The whole sign-off: `make signoff`.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE, the reason for each size beside the
  device; `tl_row`, `tl_array`, `tonlatch` are the levels above.
- `benches/`: plain ngspice decks, one a bench; `patterns.py` generates the stimuli
  (`*_stim.spice`) and the storage-node save list; `pattern_check.py` counts bit errors.
- `signoff/`: `tonlatch.toml` (cells, benches, the project's own rows) including the
  locked `tonlatch.limits.toml`; `pending`, what is not met or not built yet, a row
  each: a `tonlatch:CHECK:ITEM` key for an item that signoff runs and that fails, a
  key without a colon for a part not built yet.
- `tests/`: pytest for the project's own measurement code.
- `doc/`: design notes (each failure: symptom, cause, fix) and the review table.
