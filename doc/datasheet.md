# tonlatch datasheet

tonlatch is a 16-word by 8-bit register file with one write port and two independent
read ports, delivered as hard IP on SKY130 (sky130A, 1.8 V devices). It is made for a
pixel-statistics block in which two readers fetch a stored gain or threshold word in
the same cycle. Every block is a hand-written transistor netlist, and the whole macro
is drawn: what you place is one block, sixteen word rows over their periphery, with
its LEF abstract (section "Drawn macro").

The bit cell is the ten-transistor latch of "4-Bit SRAM Memory Cell" with one nMOS
added. Two cross-coupled inverters hold the bit. A feedback gate opens the loop while
the cell is written, an nMOS pass forces the data in, and a read buffer drives two nMOS
read passes, one for each port. The read passes pull a read line up to about a
threshold below the supply, so each read line ends in a receiver whose trip point is
skewed well below that high, with a keeper that restores the line once the receiver has
turned. Static NAND4 decoders select the word of each port, the write data come through
a latch that holds them while the clock is high, and each output bit is a latch that is
transparent while the clock is low.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock. A write happens in the low phase, and the output latches are transparent in the low phase |
| WE | in | write enable |
| WA[3:0] | in | write address |
| D[7:0] | in | write data |
| REA, REB | in | read-port enables. A disabled port reads 0 because its read lines are clamped to VSS |
| RAA[3:0], RAB[3:0] | in | read addresses of ports A and B, decoded statically (no clock) up to the output latch input |
| QA[7:0], QB[7:0] | out | output latches of ports A and B, the stored bit in true polarity |
| VDD, VSS | supply | one supply, 1.5 to 1.95 V |

Each output pin can drive one sky130_fd_sc_hd__inv_1 and its wire, which is the load
every result below was taken with. Every signal pin is on metal 2 at the macro's
bottom edge and VDD and VSS are metal-4 stripes; their positions are in [Drawn
macro](#drawn-macro).

## Cycle

You change every input 1.0 ns or more after CLK rises and hold it for the rest of the
cycle. 1.0 ns is the only input timing that has been characterised, and inputs that
change with the CLK rise write wrong data at ff_hot. While CLK is high, the three
decoders settle, the read lines develop and the receivers resolve the addressed word,
while both latch sets hold. When CLK falls, the write-data latches pass D to the write
lines (WBL) and, with WE = 1, the write wordline of WA rises. At the same time the
output latches open and pass this cycle's read. The CLK rise ends the write and closes
the output latches, so you take QA and QB at the rising edge that ends the cycle (one
cycle of latency).

```
t (ns)         0    1                        10                       20   21
               |    |                         |                        |    |
CLK         ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________/‾‾‾‾‾‾‾‾‾‾
WE WA D     ========X==================================================X=========
RAA RAB     ========X==================================================X=========
RWLA RWLB   ____________/‾‾ new word ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
read OUT    ==== old word ====X== new word (read access after RAA) ===============
WBL         ==== last cycle's D ===============X== this cycle's D ================
WWL         _____________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________
QA QB       ==== last cycle's word =============X== this cycle's word =============
                                                                       ^ you sample
```

Read access is measured from the read-address pin crossing VDD/2 to the receiver output
(the output latch input) crossing VDD/2. It must end before CLK falls, which the 5 ns
limit leaves with 4 ns to spare at 50 MHz. The write-data latch closes only after the
clock buffers have switched, while the write wordline is still falling, so D and WA
must be held after the CLK rise.

Note the following special cases:
- A read of the word being written in the same cycle is undefined.
- With REA = 0 (or REB = 0) every wordline of that port is low and its read lines are
  clamped, so QA (or QB) reads 0 from the next low phase on.
- In standby you stop the clock high with WE = REA = REB = 0. Every wordline is then
  low and every read line is clamped, and the cells keep their data.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.5 to 1.95 V |
| temperature | -20 to 85 C |
| clock | 50 MHz (20 ns), high and low phases equal |
| input drive in the testbenches | 50 ohm sources with 100 ps edges |
| output load | one sky130_fd_sc_hd__inv_1 on each of QA and QB |

The results are taken at the corners below. Read the kit's "fs" section as slow nMOS
with fast pMOS, as measured on the kit's drive currents (its file header states the
reverse). fs_cold is the memory's skewed corner, a slow nMOS pass against a fast pMOS
in the receiver.

| corner | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.5 | -20 | high |
| ss_hot | ss | 1.5 | 85 | high |
| ff_hot | ff | 1.95 | 85 | low |
| fs_cold | fs | 1.5 | -20 | typical |

## Results

Each figure names the run that made it and its source. "Extracted macro" means the
whole drawn macro, extracted flat by Magic with its wiring capacitance (every row,
the address block and the column slices). "Extracted row" means the drawn word row
alone, extracted the same way. "Schematic" means a block testbench on the hand-written
leaf netlists with junction areas and estimated wire loads. "Model" means the Python
behavioural model. Mismatch rows use 200 fixed-seed samples, and a run named
`signoff sim BENCH` is `signoff sim signoff/tonlatch.toml BENCH` on this tree. The
plots and the model's tables are remade from these runs by `doc/plots.py`, as the
README's section "Commands" shows.

| row | limit | figure | run | source |
|---|---|---|---|---|
| pattern at tt | 0 bit errors | 0 of 1088 bits | `signoff sim pattern`, tt | extracted macro |
| pattern at every corner | 0 bit errors at every corner | 0 at tt, ss_cold, ss_hot, ff_hot and fs_cold (1088 bits each, 128 of 128 storage nodes found) | `signoff sim pattern`, five corners | extracted macro |
| read access | at most 5 ns at 1.5 V, ss, -20 and 85 C | 3.02 ns (ss_cold), 2.22 ns (ss_hot); 1.20 ns (tt), 0.96 ns (ff_hot), 2.42 ns (fs_cold) from the model's runs of the slowest read, from word 8 held since the start; the worst read at each corner is both ports from word 8 to 7 | `signoff sim access`, ss_cold and ss_hot; `signoff sim model`, each corner | extracted macro |
| write flip | a 2 ns pulse flips all 200 samples at 1.5 V, ss, -20 and 85 C | 200 of 200 at ss_cold and 200 of 200 at ss_hot, both directions. F settles 0.85 to 1.32 ns after WWL rises (ss_cold) and 0.59 to 0.76 ns (ss_hot) | `signoff sim write`, 200 samples a corner | extracted row's bit 0 |
| hold noise margin, ss_cold | at least 250 mV at mean minus 5 sigma | 472.1 mV (517.33 mV mean, 9.05 mV sigma) | `signoff sim hold`, 200 samples | schematic |
| hold noise margin, ss_hot | at least 250 mV at mean minus 5 sigma | 476.1 mV (512.87 mV mean, 7.36 mV sigma) | `signoff sim hold`, 200 samples | schematic |
| read-line margin, ss_cold | at least 120 mV at mean minus 5 sigma | 241.3 mV (316.22 mV mean, 14.99 mV sigma) | `signoff sim readline`, 200 samples | schematic, the receiver as drawn (four fingers) |
| standby current | at most 5 uA at 1.95 V, ff, 85 C | 0.183 uA | `signoff sim standby`, ff_hot | extracted macro |
| supply current | at most 200 uA at 1.8 V, tt, 27 C, 50 MHz | 157.3 uA | `signoff sim power`, tt | extracted macro |
| model read access | within 15 % of the transistors at each corner | 3.3 % (tt), 1.7 % (ss_cold), 2.9 % (ss_hot), 4.5 % (ff_hot) over the transistors' slowest read, 2.0 % under (fs_cold); the slice fitted at 1.4, 1.65 and 1.95 V | `signoff sim model`, each corner | model against extracted macro |
| stretch: pattern at 1.4 V | 0 bit errors at ss_cold and ss_hot | 0 at ss_cold and ss_hot | `signoff sim pattern`, vdd = 1.4 | extracted macro |
| stretch: pattern at 100 MHz | 0 bit errors at ss_cold and ss_hot | 0 at ss_cold and ss_hot | `signoff sim pattern`, tclk_ns = 10 | extracted macro |
| own: word row alone | 0 bit errors at every corner | 0 of 192 bits at tt, ss_cold, ss_hot, ff_hot and fs_cold | `signoff sim signoff/tonlatch_row.toml row`, five corners | extracted row |
| own: model against the slowest read | the model's read access within 15 % of both ports' read from word 8 to 7 at 1.5 V, fs, -20 C | 2.416 ns from the transistors, 2.368 ns from the model: 2.0 % under | `signoff sim slowest` and `signoff sim model`, fs_cold (goal model_slowest_error_pct) | extracted macro; model |
| own: wiring at cap high (stand-in for the crossings tool row) | at most 5 ns read access at 1.5 V, ss, -20 C | 3.33 ns on the slowest read, both ports from word 8 to 7, with every extracted capacitor x1.19 (the kit's sw_fox_cap at cap high) | `signoff sim wirecap`, ss_cold | extracted macro, scaled |
| own: macro alone | 0 bit errors at every corner | 0 of 224 bits at tt, ss_cold, ss_hot, ff_hot and fs_cold, 128 of 128 storage nodes found | `signoff sim signoff/tonlatch_macro.toml macro`, five corners | extracted macro |
| own: write hold (R1) | 0 bit errors, WBL held at least 3 ns after WWL falls | 0 bit errors, WBL held 9.7 ns | `signoff sim writehold`, tt | extracted macro |
| own: disabled port (R3) | 0 bit errors, clamped read lines at most 100 mV | 0 bit errors, read lines at most 17.5 mV | `signoff sim disabled`, tt | extracted macro |
| own: a stored 0 held at ground (R5) | -1 to 50 mV under a high WBL, nominal cell, ss_cold and ss_hot | 0.00002 mV (ss_cold), 0.00014 mV (ss_hot) | `signoff sim hold`, nominal | schematic |
| own: model sigma (R24) | the model's threshold sigma of each device kind and size within 3 standard errors of the kit's spread | 0 of 14 sizes outside, largest ratio 1.10 | `signoff sim sigmas`, tt | the kit's mismatch, 200 instances a size |
| own: standby for the macro (R26) | at most 0.3 uA at 1.95 V, ff, 85 C | 0.183 uA | `signoff sim standby`, ff_hot | extracted macro |
| own: model write failure | at most 0.001 ppm a cell at 1.5 V, ss, -20 C | 2e-06 ppm, the floor (beta 7.30 and 11.57 sigma; the write of 1 sampled 8.0e-08 +- 2.9e-08 ppm by `make characterise`, the write of 0 over 9 sigma, not sampled) | `signoff sim failure`, ss_cold | model, at its boundary, the extracted row's bit 0 |
| own: model read failure | at most 0.001 ppm a cell at 1.5 V, fs, -20 C | 1e-06 ppm, the floor (beta 16.44 sigma, over 9 sigma, not sampled) | `signoff sim failure`, fs_cold | model, at its boundary |

The rows marked "own" are the project's checks of its design review findings, of the
drawn row and the drawn macro alone and of the model, and the two stretch rows gate
nothing. Every figure above is from `.ci/run` on clean clones of commits 8fe84e7,
444efa6 and cc3f49c, which printed the same figures (wirecap from cc3f49c, which added
it), but read access and the slowest read, which are from the clean-clone run of
11c906e, where the access benches took steps of at most 0.1 ns and timed the slowest
read, and model read access, the slowest read and wirecap, which are from the
clean-clone run of 85746b2, where all three time the slowest read from word 8 held
since the start and the model's slice is fitted at three supplies (its other figures
as 11c906e's). In
the macro's runs signoff's table labels the netlist "schematic", because the output
loads (sky130_fd_sc_hd__inv_1) are, while the macro it simulated (cells.spice in each
run folder) is Magic's flat extraction. DRC, LVS and the LEF of the drawn macro are in
[Drawn macro](#drawn-macro), those of the drawn row in [Drawn row](#drawn-row).
Against the plan's budgets for the drawn macro, read access at ss_cold (3.02 ns
against 2.6 ns) and supply current (157.3 uA against 150 uA) miss, while standby
(0.183 uA against 0.5 uA) and a pattern run (470 s at its slowest in the run of 85746b2, against 8 minutes)
meet them; the two misses are rows of signoff/pending (design notes, notes 26 and
29). So is the nominal write's settle at ss_cold, 1.05 ns against the plan's 1.0 ns
(note 23), though all 200 samples flip within the 2 ns pulse.

Each model row sits at its worst corner: the write row at ss_cold, where the write is
slowest on the ss section (nominal settle 1.05 ns on the drawn row), and the read row at fs_cold, where the slow nMOS read
pass gives the lowest read-line high and the fast pMOS raises the receiver's trip
(nominal margin 250.8 mV against 315.7 mV at ss_cold, make characterise). The write's nearest boundary of all
five corners lies at fs_cold, 6.17 sigma, inside the bound; see "Failure probability". A bound of 0.001 ppm a cell keeps a
part of 128 cells at about 0.13 ppm. Both are taken at their boundary (section
"Failure probability" below). The write row is the one that moves: a write pass at
minimum width, the circuit slip that the project plants as a test fault, moves the
write's boundary to 1.15 sigma and the row to 125,600 ppm (`signoff sim failure`,
ss_cold, on a patched copy).

### Read access against supply

![Read access against supply](read_access_supply.png)

The points are the whole macro's worst read at each corner, from `signoff sim access
--corner tt,ss_cold,ss_hot,ff_hot,fs_cold` (extracted macro): 1.20 ns (tt), 3.02 ns
(ss_cold), 2.22 ns (ss_hot), 0.95 ns (ff_hot) and 2.40 ns (fs_cold). The bench starts
from stored words and times, in steps of at most 0.1 ns, every read that flips every
bit of both ports: words 5 and 10 with both ports together, words 4, 5 and 13 with the
ports apart, and words 7 and 8 (0x78 and 0x87) together, where every address bit
changes. The lines are the model at each corner from 1.4 to 1.95 V, from `make
characterise`.

At ss_cold the access bench splits the worst read (3.02 ns, both ports from word 8 to
7, a read of 1 after 0) into its stages, each a time from the same address pin
crossing.

| stage | block | reached at (ns) | stage (ns) | budget (ns) |
|---|---|---|---|---|
| pin to the last address line at VDD/2 | tl_adrv | 0.52 | 0.52 | 0.6 |
| to the NAND4 output falling through VDD/2 | tl_dec | 0.80 | 0.28 | 0.9 (NAND4 and wordline) |
| to the read wordline rising through VDD/2 | tl_dec | 1.07 | 0.27 | |
| to the read line crossing the receiver trip (508 mV) | tl_bit | 2.09 | 1.02 | 1.8 |
| to the receiver output crossing VDD/2 | tl_rx | 3.02 | 0.93 | 0.4 |

The receiver takes 0.93 ns against its 0.4 ns budget because near its trip the skewed
inverter is driven by two nearly balanced weak currents, while the read line still
rises slowly under it; its four 1.26 um fingers trip 19 mV higher than the single
5.04 um device of the schematic before the macro was drawn (design notes, note 26).
The cell and the receiver together take 1.95 ns against the 2.2 ns they were given.
The whole read meets the 5 ns limit with 1.98 ns to spare, and misses the plan's
2.6 ns budget for the drawn macro, a row of signoff/pending.

### Read and write failure probability

![Read and write failure probability against supply](failure_supply.png)

The distance beta of one cell to its failure boundary, from 1.4 to 1.95 V at each
corner, from `make characterise`, each supply's beta from a line search
along the corner's final direction: the read (solid) and the nearer of the two write
directions with a 2 ns pulse (dashed). The right-hand axis gives Q(beta), and the dotted
line is the project's bound of 1e-9 a cell (6.0 sigma). A point at 25 sigma is the
search's cap: nothing failed within it. At every corner's own supply both are past the
bound, the nearest being the write of 1 at fs_cold, 6.17 sigma, then at ss_cold, 7.30
sigma. At 1.4 V, ss_cold and fs_cold, the nominal cell does not settle within a 2 ns
pulse, so beta is below zero (-1.05 and -1.65 sigma for the write of 1; at fs_cold the
write of 0, which starts from that failed write, prints -25 and is drawn on the edge). In the macro the write wordline stays high for the whole
low phase of CLK, 10 ns at 50 MHz, and the pattern at 1.4 V (stretch row above) writes
every word.

### Hold butterfly

![Hold butterfly at ss_cold](hold_butterfly_ss_cold.png)

One cell at ss_cold without mismatch, from `signoff sim hold --corner ss_cold
--samples 0` (schematic). The committed deck writes no curves, so `doc/plots.py --hold`
runs a copy of that run's deck in plain ngspice with a `wrdata` line after each of its
three sweeps. The curve with S forced (blue) bounds both lobes. The lobe that stores 0
is taken with the write line high and the lobe that stores 1 with it low (red, solid
and dashed), so each lobe sees the write line opposite its bit. The squares are
518.7 mV and 628.8 mV, and the deck printed hnm_mv = 518.73 mV on the same run.

### Read-line margin

![Read-line margin over 200 samples at ss_cold](readline_margin_ss_cold.png)

The read line's high minus the receiver trip over 200 mismatch samples of 16 cells and
a receiver, keeper off, from `signoff sim readline --corner ss_cold` (schematic). Each
sample's high is the line where the output latch closes in a 50 MHz read that starts
from a low line, and its trip is the same sample's receiver swept at DC. The margin
runs from 268.7 to 359.9 mV, with a mean of 316.22 mV and a sigma of 14.99 mV, so mean
minus 5 sigma is 241.3 mV against the 120 mV limit. The receiver is drawn as four
1.26 um fingers, which trip 19 mV higher than the 5.04 um device it replaced (335.14
mV mean before; design notes, note 26).

## Behavioural model

The model (model/tonlatch_model.py) predicts read access and the read and write
failure probability of a cell against supply at each corner. The bench
(model/run_model.py) simulates the blocks on the same netlists as every other bench,
fits the model, prints its figures at the corner's supply and writes them to model.json
in the run folder. It makes every number it compares in its own runs, one ngspice
process at a time, since signoff already fills the cores, and the points of a search
or a sampling share one process. It runs in three ways:

- `signoff sim signoff/tonlatch.toml model --corner CORNER`, in CI at every corner,
  computes read access alone: the read slice at 1.4, 1.65 and 1.95 V and the whole
  macro's slowest read at the corner's supply (4 runs).
- `signoff sim signoff/tonlatch.toml failure --corner CORNER` (run_model.py
  --failure), in CI at each failure row's corner, finds that row's failure figures at
  their boundaries: the write's at ss_cold (82 runs), the read's at fs_cold (21 runs).
  It samples no boundary, since no row reads the sampling.
- `make characterise` runs `signoff sim model/characterise.toml characterise` at the
  five corners into build/characterise: the read slice at all five supplies, the
  curves against supply, every corner's boundaries with their importance sampling, the
  hold margin and sigma, and the comparison with 200 samples (115 to 288 runs a
  corner). The tables and plots of this section come from that run.

It simulates:

- the read slice (model/read_slice.sp) at 1.4, 1.65 and 1.95 V in CI, and at 1.4,
  1.5, 1.65, 1.8 and 1.95 V when characterised: the
  access bench's slowest read, both ports from word 8 to 7 with words 8 and 7 holding
  0x87 and 0x78. It holds one address driver a port, the extracted rows 7 and 8 with
  the other words' decoders, and two facing read lines of port B, one rising and one
  falling, each with the other 14 cells of its column, its receiver and the receiver's
  output latch. The wire the slice leaves out (the other 14 rows' share of each
  address and read line, the periphery's, the couplings between neighbour lines and
  the receiver outputs' column wire) is the whole macro's extraction less its two
  rows, computed by the bench from the netlist it simulates: 14.60 fF to ground and
  8.81 fF to each neighbour on an address line, 15.13 fF on a read line, 3.69 fF
  between facing read lines and 4.05 fF on a receiver output. It times each stage of
  the read, in steps of at most 50 ps (each stage within 5 ps of 10 ps steps).
- the write bench and the read-line bench: the nominal point and one shifted run a
  device at the corner's supply, the boundary searches, and at a failure row's corner
  (and, when characterised, wherever a boundary lies within 9 sigma) the refinement;
  when characterised, 64 importance samples where the refined boundary lies within 9
  sigma and a line search at each other supply.
- when characterised, the hold bench at the corner's supply, nominal and once more
  with the threshold of each device that moves it raised by 10 mV.
- the whole macro's slowest read at the corner's supply, the figure the model is
  compared with: bench slowest's deck, both ports from word 8 to 7 after a cycle on
  word 8 from the operating point, the access bench's worst edge at every corner and
  the read the slice models (extracted macro, its probes renamed to the flat
  extraction's names as signoff renames a deck's). It reads 3.0307 ns at ss_cold,
  where the access bench, which reads word 8 for one cycle after word 7, reads the
  same edge in 3.0227 ns: the read lines and receivers start fully settled on word 8.

### Read access

Read access is the sum of the stage delays for the slower of the two read-line
directions, each stage an alpha-power law in the supply V:

    t_read(V) = t_line(V) + t_dec(V) + max(t_rise(V) + t_rx,rise(V),
                                           t_fall(V) + t_rx,fall(V))
    t_i(V)    = k_i V / (V - Vt_i)^alpha_i

Here t_line runs from the address pin to the last address line, t_dec from there to
the read wordline, t_rise and t_fall from the wordline to the read line crossing the
receiver's trip, and t_rx from there to the receiver's output. You read Vt_i as an
effective threshold of the whole stage, not of one device. Each law is fitted by least
squares on log t to the slice runs of the corner: in CI three, at 1.4, 1.65 and 1.95 V,
which the law's three constants meet exactly, so the corner's own supply (but for
ff_hot's 1.95 V) lies between fit points; when characterised five. The characterised
fit's k_i (ns V^(alpha-1)) / Vt_i (V) / alpha_i are below, as `python3 doc/plots.py --model FOLDER` prints them from
each corner's model.json (FOLDER/CORNER/model.json), as is the table of the model's
figures further on.

| stage | tt | ss_cold | ss_hot | ff_hot | fs_cold |
|---|---|---|---|---|---|
| line | 0.1039 / 1.065 / 1.07 | 0.1058 / 1.125 / 1.21 | 0.1216 / 0.983 / 1.23 | 0.1196 / 0.966 / 1.00 | 0.0927 / 1.072 / 1.06 |
| dec | 0.1177 / 0.932 / 1.52 | 0.1152 / 1.038 / 1.51 | 0.1538 / 0.895 / 1.56 | 0.1126 / 0.893 / 1.40 | 0.1047 / 0.970 / 1.50 |
| rise | 0.2504 / 0.782 / 1.76 | 0.2201 / 1.075 / 1.40 | 0.2955 / 0.801 / 1.75 | 0.2091 / 0.735 / 1.47 | 0.1624 / 1.108 / 1.17 |
| rx_rise | 0.0387 / 1.086 / 2.00 | 0.0372 / 1.245 / 2.08 | 0.0450 / 1.178 / 1.72 | 0.0502 / 0.783 / 2.52 | 0.0217 / 1.237 / 2.54 |
| fall | 0.1569 / 1.018 / 0.94 | 0.1537 / 1.048 / 1.04 | 0.2077 / 1.005 / 0.97 | 0.1642 / 0.998 / 0.85 | 0.1475 / 1.072 / 0.97 |
| rx_fall | 0.1965 / 0.812 / 2.15 | 0.1617 / 1.033 / 1.80 | 0.2912 / 0.718 / 2.26 | 0.2012 / 0.672 / 2.26 | 0.1849 / 0.847 / 2.11 |

The slice holds rows 7 and 8 extracted. The other 14 rows are their decoders and
cells from the schematic, and the wiring the slice leaves out is the whole macro's
extraction less its two rows, including the couplings between neighbouring address
lines and between the facing read lines of mirrored columns, which move oppositely in
this read. Characterised, the model reads 2.0 to 5.0 % over the whole macro: the
slice's receivers are schematic cells, whose unshared drains load each output with
about twice the junction that the drawn fingers do (design notes, note 31). In CI, on
the three-supply fit, it reads 3.3 % (tt), 1.7 % (ss_cold), 2.9 % (ss_hot) and 4.5 %
(ff_hot) over and 2.0 % under (fs_cold) the slowest read (run of 85746b2): between
its fit points the law reads up to 2.3 % under the slice at 1.5 V (ss_cold), so the
two errors partly cancel.

At each corner's own supply a read of 0 after a 1 (a falling read line) is the slower
direction at tt, ss_hot and ff_hot, and a read of 1 (rising) at ss_cold and fs_cold.
Since the model takes the slower one at each supply, its line changes slope where the
two cross: at 1.45 V at ss_hot, 1.64 V at fs_cold and 1.82 V at ss_cold.

### Failure probability

A failure is found at its boundary, never from a linear tail. The space is the
normalised threshold shift of every device that moves the figure, u_n = dVt_n /
sigma_Vt,n, with the kit's mismatch

    sigma_Vt,n = A_Vt / sqrt(W_n L_n) x f_n

A_Vt comes from the kit's libs.tech/combined/continuous/models_global.spice (sw_mm_vth0
of each device): 3.356 mV um (nfet_01v8), 5.456 mV um (nfet_01v8_lvt), 5.856 mV um
(pfet_01v8) and 5.500 mV um (pfet_01v8_hvt). For nfet_01v8 the kit multiplies its
threshold mismatch by the device's length, width and area factors,

    f = (0.064 / L + 0.992) (0.245 / W + 0.965) (0.056 / (W L) + 0.999)   (W, L in um)

which makes a 0.42/0.15 um device 4.1 times A_Vt / sqrt(W L); the other kinds add
their mismatch outside the factors, so f = 1 for them. Table "Model sigma against the
kit's spread" below checks each kind and size. A shift is made by adding to the
instance's own delvto, which also carries the corner's shift. Each figure's excess is
zero on the boundary and positive past it:

    write:  e(u) = t_s(u) - t_pulse      t_s: F settled after WWL rises, t_pulse = 2 ns
    read:   e(u) = -(read-line high - trip)

A write that never flips fails, and a write of 0, which starts from the bench's write of
1, fails where that write failed. The worst-case distance beta is the shortest |u| at
which e(u) reaches 0:

1. One nominal run, then one run a device with its threshold shifted by 0.5 sigma,
   give the gradient of e and the sensitivity direction d.
2. The distance t along d is bracketed and narrowed by secant and halving steps until
   the bracket is under 0.05 sigma. beta is its passing end.
3. At the failure row's own corner (ss_cold for the write, fs_cold for the read),
   and, when characterised, wherever step 2 ends within 9 sigma, the gradient is taken again at the boundary point u_b, by a 0.25 sigma step toward the
   passing side for each device that carries 99.5 % of the nominal gradient's square,
   and the HL-RF step gives the next direction:

       u' = ((grad e(u_b) . u_b - e(u_b)) / |grad e(u_b)|^2) grad e(u_b)

   The search is repeated along u' until beta moves by less than 0.05 sigma, or, after
   one update, lies 2 sigma past the floor of 7 sigma, where the row prints the floor
   however far the boundary is.
4. When characterised, where beta lies within 2 sigma past the floor (9 sigma), 64
   mean-shifted samples x_i = u* + z_i (z_i standard normal in every coordinate, fixed seeds in
   model/run_model.py) confirm the probability:

       P_is = (1/N) sum_i I(x_i) w_i,   w_i = exp(-u* . x_i + |u*|^2 / 2)
       SE   = std(I w) / sqrt(N)

   A boundary past 9 sigma is not sampled: its row prints the floor whatever the
   samples say. CI samples no boundary, since no row reads the sampling.

Then P = Q(beta), Q(z) = erfc(z / sqrt 2) / 2, a beta for each write direction, the two
added. Beyond 7 sigma a probability prints as the floor 1e-12, an upper bound, and is
marked so in the bench's output. The search stops at 25 sigma, and a beta there is a
bound ("> 25"). The curve against supply takes beta from a line search along each
corner's final direction at each supply, to 0.1 sigma.

| figure | space | runs |
|---|---|---|
| write, 1 over 0 and 0 over 1 | bit 0 of the extracted row (12), its write decoder and driver (14), the row's WWLB driver (2) and the write-data driver (12), 40 in all | 82 in CI at ss_cold, bench failure |
| read-line margin | the cell's read pass A (XMRA) and read-buffer pull-up (XMP3), the receiver's four pull-down fingers and its pull-up | 21 in CI at fs_cold, bench failure |
| hold margin (characterised, not a failure row) | the cell's 12 devices, linear: sigma = sqrt(sum (S_n sigma_Vt,n)^2) | 13 at the corner's supply |

The failure figures at the rows' corners, from `signoff sim failure --corner
ss_cold,fs_cold` (the write's space on the extracted row's bit 0), and the sampling
from `make characterise`, which finds the same boundaries:

| boundary | corner | linear (sigma) | on the sensitivity direction (sigma) | refined (sigma) | Q(beta) a cell | importance sampling, 64 samples |
|---|---|---|---|---|---|---|
| write 1 over 0 | ss_cold | 12.33 | 7.31 | 7.30 | 1.4e-13 | 8.0e-14 +- 2.9e-14 |
| write 0 over 1 | ss_cold | 21.82 | 12.47 | 11.57 | 3.1e-31 | not sampled, over 9 sigma (8.1e-30 +- 6.1e-30 before commit e72f10e) |
| read | fs_cold | 16.96 | 16.47 | 16.44 | 5.2e-61 | not sampled, over 9 sigma (2.8e-62 +- 1.3e-62 before commit e72f10e) |

Both rows print the floor: model_write_fail 2e-06 ppm (two boundaries at 1e-12) and
model_read_fail 1e-06 ppm, against 0.001 ppm. The linear tail of the write overstates
beta by almost a factor of 2, because the settle steepens and the cell stops flipping a
few sigma past the boundary (design notes, note 14). The landed cell, with a 0.84 um
write pass and a 1.68 um pull-down, had its write boundary at 5.16 sigma on the
schematic, 1.2e-7 a cell, and the 1.26 um cell at 5.84 sigma on the drawn row (note
23). At beta = 7 to 18 a mean-shifted estimate of 64 samples carries a 35 to 80 %
standard error. The write of 0's sampled estimate lies well over Q(beta): its boundary
bends toward the nominal point, which the 64 samples around the design point see and
the plane through it does not.

The model at each corner's supply, with the whole macro's read access beside it
(`make characterise`, run before commit 3014631, when the model timed the access
bench's deck, whose worst edge at each corner is the slowest read):

| corner | VDD (V) | read access, transistors (ns) | read access, model (ns) | error (%) | read margin (mV) | read beta | read failure | write settle (ps) | write beta | write failure | hold margin (mV) | hold sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 1.196 | 1.242 | 3.8 | 629.6 | > 25 | < 1e-12 | 280 | 19.84 | < 2e-12 | 585.9 | 6.24 |
| ss_cold | 1.50 | 3.023 | 3.122 | 3.3 | 315.7 | 21.33 | < 1e-12 | 1047 | 7.30 | < 2e-12 | 518.3 | 8.99 |
| ss_hot | 1.50 | 2.219 | 2.297 | 3.5 | 391.8 | > 25 | < 1e-12 | 634 | 14.06 | < 2e-12 | 514.3 | 7.58 |
| ff_hot | 1.95 | 0.952 | 1.000 | 5.0 | 929.8 | > 25 | < 1e-12 | 202 | > 25 | < 2e-12 | 543.7 | 6.36 |
| fs_cold | 1.50 | 2.404 | 2.452 | 2.0 | 250.8 | 16.44 | < 1e-12 | 1014 | 6.17 | 3.3e-10 | 589.1 | 10.49 |

The nearest boundary of any corner is the write of 1 at fs_cold, 6.17 sigma, 3.3e-10
a cell (sampled 2.1e-10 +- 7.4e-11): the slow nMOS pass meets a fast pMOS in I1. It
lies inside the project's 1e-9 a cell, and the write row's corner stays ss_cold as the
specification sets it (design notes, note 23).

The boundaries at each corner's supply (linear: the nominal excess over the gradient's
length, the old linear tail; refined at the failure rows' corners and, characterised,
wherever the search along the sensitivity direction ends within 9 sigma; where the
refined direction finds no nearer point, beta keeps the first):

| corner | boundary | linear (sigma) | on the sensitivity direction (sigma) | refined (sigma) | Q(beta) | importance sampling |
|---|---|---|---|---|---|---|
| tt | read | 43.59 | > 25 | - | - | - |
| tt | write 0 | 104.04 | 19.84 | - | 6.4e-88 | - |
| tt | write 1 | 204.49 | > 25 | - | - | - |
| ss_cold | read | 21.51 | 21.33 | - | 3.1e-101 | - |
| ss_cold | write 0 | 21.82 | 12.47 | 11.57 | 3.1e-31 | 8.1e-30 +- 6.1e-30 (64 samples) |
| ss_cold | write 1 | 12.33 | 7.31 | 7.30 | 1.4e-13 | 8.0e-14 +- 2.9e-14 (64 samples) |
| ss_hot | read | 27.26 | > 25 | - | - | - |
| ss_hot | write 0 | 45.00 | 14.06 | - | 3.5e-45 | - |
| ss_hot | write 1 | 51.88 | 19.42 | - | 2.5e-84 | - |
| ff_hot | read | 64.57 | > 25 | - | - | - |
| ff_hot | write 0 | 178.20 | > 25 | - | - | - |
| ff_hot | write 1 | 1217.40 | > 25 | - | - | - |
| fs_cold | read | 16.96 | 16.47 | 16.44 | 5.2e-61 | 2.8e-62 +- 1.3e-62 (64 samples) |
| fs_cold | write 0 | 70.86 | 13.21 | - | 3.9e-40 | - |
| fs_cold | write 1 | 10.22 | 6.17 | 6.20 | 3.3e-10 | 2.1e-10 +- 7.4e-11 (64 samples) |

### Model sigma against the kit's spread

Each device kind and size that the model's spaces hold, 200 instances at one operating
point with the kit's mismatch on, the spread of each instance's delvto against the
model's sigma_Vt (`signoff sim sigmas --corner tt`, row model_sigma_vt; a standard error
of a 200-instance spread is 5 % of it):

| kind | W / L (um) | kit spread (mV) | model sigma (mV) | ratio |
|---|---|---|---|---|
| nfet_01v8 | 0.42 / 0.15 | 59.03 | 55.45 | 1.065 |
| nfet_01v8 | 0.75 / 0.15 | 29.46 | 27.44 | 1.074 |
| nfet_01v8 | 0.84 / 0.15 | 24.93 | 24.33 | 1.025 |
| nfet_01v8 | 1.00 / 0.15 | 18.67 | 20.41 | 0.914 |
| nfet_01v8 | 1.50 / 0.15 | 14.80 | 14.13 | 1.047 |
| nfet_01v8_lvt | 0.84 / 0.15 | 15.89 | 15.37 | 1.034 |
| nfet_01v8_lvt | 1.26 / 0.15 | 13.73 | 12.55 | 1.094 |
| nfet_01v8_lvt | 1.47 / 0.18 | 10.06 | 10.61 | 0.948 |
| pfet_01v8_hvt | 0.42 / 0.15 | 23.84 | 21.91 | 1.088 |
| pfet_01v8_hvt | 0.75 / 0.15 | 18.04 | 16.40 | 1.100 |
| pfet_01v8_hvt | 0.84 / 0.15 | 14.67 | 15.49 | 0.947 |
| pfet_01v8_hvt | 0.84 / 0.30 | 10.55 | 10.96 | 0.963 |
| pfet_01v8_hvt | 2.00 / 0.15 | 10.40 | 10.04 | 1.036 |
| pfet_01v8_hvt | 3.00 / 0.15 | 8.09 | 8.20 | 0.987 |

Before this check the model took A_Vt / sqrt(W L) for every kind, 13.4 mV for a
0.42/0.15 um nfet_01v8 against the kit's 54.8 mV (design notes, note 22).

### Model sigma against 200 samples

| figure | corner | mean, 200 samples | sigma, 200 samples | mean, model | sigma, model | sigma difference |
|---|---|---|---|---|---|---|
| hold margin (mV) | ss_cold | 517.33 | 9.05 | 518.30 | 8.99 | -1 % |
| hold margin (mV) | ss_hot | 512.87 | 7.36 | 514.32 | 7.58 | +3 % |
| read-line margin (mV) | ss_cold | 316.22 | 14.99 | 315.66 | 14.67 | -2 % |
| write settle (ps) | ss_cold | 1054.85 | 81.50 | 1047.30 | 77.25 | -5 % |
| write settle (ps) | ss_hot | 647.79 | 26.95 | 634.04 | 26.33 | -2 % |

The sampled columns come from `signoff sim hold --corner ss_cold,ss_hot`, `signoff sim
readline --corner ss_cold` and `signoff sim write --corner ss_cold,ss_hot`, 200 samples
a corner (hold and read line on the schematic cell, write on the extracted row's bit
0), and the model columns from `make characterise` at the same corner. The model's
sigma here is the linear one, the gradient's length at the nominal point, which the
model no longer uses for a failure probability. It is within 5 % of the sampled one.
Before the model took the kit's own mismatch for nfet_01v8 (design notes, note 22),
the write's sigma was 14 % low and the hold's 6 to 9 % low, and this datasheet put it
down to parameters other than the threshold; the kit varies only the threshold here,
and the difference was the standard nMOS's sigma, four times too small. What is left
is the sampling error of 200 samples (5 % of a sigma) and the write's settle, which
steepens on the slow side (0.85 to 1.32 ns about a 1.05 ns nominal at ss_cold), the
nonlinearity that the boundary search follows and a linear sigma misses.

## Changes from the published cell

The published cell was drawn in a 45 nm process at 1.0 V with 170 nm nMOS and 340 nm
pMOS devices, all at minimum length. In SKY130 at 1.5 V, slow and cold, two things fail
first. The read line's high sits a threshold below the supply, and the single nMOS write
pass must flip the latch through the same drop. Every change below answers one of
those, the standby limit, or a failure met in a testbench.

| published cell | tonlatch | why |
|---|---|---|
| feedback pass, one pMOS gated by the write control | transmission gate, the pMOS gated by WWL beside an nMOS gated by WWLB | a pMOS passes a 0 only down to its threshold. With the pMOS alone a stored 0 sat at 0.28 V and the hold margin was 180 mV at mean minus 5 sigma at ss_cold, against 250 mV (design notes, notes 3 and 4) |
| 10 devices a bit | 12 devices a bit, and one WWLB inverter (tl_wwlb) for the row's eight cells | the added feedback nMOS, and I1's pull-down drawn and simulated as two fingers. The first cut made WWLB in every cell (13 devices), and the row now makes it once (design notes, note 11) |
| write and read passes of the process's one nMOS | low-Vt nMOS (nfet_01v8_lvt) | a low-Vt follower lifts its node about 0.1 V higher at ss, -20 C (0.85 V against 0.74 V for a 0.42 um follower at 1.5 V) |
| first inverter of the loop at minimum | its pull-down low-Vt, two fingers of 1.47 / 0.18 um | the write pass lifts S only to about 0.75 V at ss, -20 C, and a standard-Vt pull-down did not bring SB down within 2 ns (design notes, note 5). At 1.68 um the write's boundary lay at 5.2 sigma, under the project's 6.0 (note 14), and with two 1.26 um fingers on the drawn row at 5.84 sigma (note 23). L = 0.18 um for standby (note 21) |
| pull-ups of the process's one pMOS | high-Vt pMOS (pfet_01v8_hvt) | standby. A 0.42 um pfet_01v8 leaks 3.6 nA at ff, 1.95 V, 85 C, against 23 pA for pfet_01v8_hvt |
| read buffer at minimum | read buffer at 0.84 um | it sinks two read lines against their keepers |
| read outputs settle near 0.8 V and are used as they are | each read line ends in a skewed receiver with a keeper and a clamp (tl_rx), then an output latch that inverts back to true polarity | the read line's high is 0.80 to 0.87 V at ss_cold, far from a full level |
| four bits sharing their controls | eight bits a word row, with a write decoder and two read decoders at the row's end | the macro's word width |

### Device of each pass gate

| gate | device | W / L (um) | gated by | reason |
|---|---|---|---|---|
| write pass, WBL to S | nfet_01v8_lvt | 1.47 / 0.18 | WWL | the highest 1 through an nMOS. At 1.47 um, with I1's two fingers as wide, F settles 1.05 ns after WWL rises on the drawn row and the write of 1's boundary lies at 7.30 sigma (`signoff sim model`, ss_cold, drawn row); at 1.26 um it lay at 5.84 sigma on the drawn row, and at 0.84 um with a 1.68 um pull-down at 5.16 sigma on the schematic (design notes, notes 14 and 23). L = 0.18 um for standby (note 21) |
| feedback pMOS, F to S | pfet_01v8_hvt | 0.42 / 0.15 | WWL | opens the loop for a write. Minimum, because F equals S in hold and neither feedback device carries current. High-Vt like every pMOS of the cell, since the plan's first choice, a low-Vt pMOS of L = 0.35 um, leaks 370 nA at ff, 1.95 V, 85 C |
| feedback nMOS, F to S | nfet_01v8 | 0.42 / 0.15 | WWLB | holds a stored 0 at ground, which the pMOS alone cannot do. Minimum and standard-Vt, because it carries no current in hold and the pMOS beside it passes the high |
| read pass A, R to RBLA | nfet_01v8_lvt | 0.84 / 0.15 | RWLA | the highest read line. Twice minimum for speed and for a threshold mismatch 1/sqrt(2) of minimum's |
| read pass B, R to RBLB | nfet_01v8_lvt | 0.84 / 0.15 | RWLB | as read pass A |

### Standby leakage of each low-Vt device

The kit's nfet_01v8_lvt at L = 0.15 um leaks far more per um in its bins between about
1 and 5 um (3.46 nA/um at 2.52 um, ff, 1.95 V, 85 C) than at 0.42 to 0.84 um (0.24 to
0.38 nA/um), while at L = 0.18 um it leaks 0.11 to 0.17 nA/um at every width. The write
pass and I1's pull-down, which sit off under the full supply in a stored 0, therefore
take L = 0.18 um (design notes, note 21). Each figure is one cell's device at ff_hot
(bench leakage, schematic cell):

| device | W / L (um) | off when | leakage (nA) | at L = 0.15 um (nA) |
|---|---|---|---|---|
| I1 pull-down, two fingers | 2 x 1.47 / 0.18 | the cell stores 0 | 0.371 | 2.512 at 2 x 1.26 um (one 2.52 um device: 8.716) |
| write pass | 1.47 / 0.18 | WBL differs from S | 0.185 | 1.256 at 1.26 um |
| read pass A | 0.84 / 0.15 | the cell stores 1, its read line clamped low | 0.321 | |
| read pass B | 0.84 / 0.15 | as read pass A | 0.321 | |

A cell storing 0 under a high WBL leaks 0.65 nA, and one storing 1 under a low WBL
0.91 nA. Standby at ff_hot, every cell storing 0 under a high WBL, was 0.140 uA with
the row extracted and the periphery from its schematic, against 0.552 uA with 1.26 um
devices at L = 0.15 um (bench standby, ff_hot; design notes, note 21). The column "at
L = 0.15 um" was run at the widths the cell had then. On the whole macro extracted it
is 0.183 uA: the receivers' pull-downs, drawn as four 1.26 um low-Vt fingers, leak
about 5.0 nA each against 2.5 nA for the 5.04 um device they replaced (ff_hot, one
operating point; design notes, note 26).

nfet_01v8_lvt has no model under W = 0.42 um in the kit, so no low-Vt device is
narrower than that. Note that the kit's ss section makes a 0.42 um pfet_01v8_hvt with L
from 0.4 to 0.5 um abnormally strong (76.6 uA against 19.2 uA at L = 0.15 um, at 1.5 V,
-20 C), so tonlatch uses no device of that size (design notes, note 8).

## Drawn macro

![tonlatch, the whole macro](tonlatch.png)

![bits 0 and 1: their column slices with the read gap, under the first row](tl_col.png)

You place one block, 64.81 um wide and 84.47 um tall (5,474.5 um2, 42.8 um2 a bit),
drawn by klayout.db scripts and checked whole: the sixteen word rows mirrored in
pairs, each with its own address via pattern, over eight column slices (tl_col) and
the address block (tl_addr). Every bit cell and every column slice is drawn alike;
odd columns are their even neighbours mirrored. The layout's origin is its lower-left
corner, as in the LEF.

| figure | value | source |
|---|---|---|
| macro | 64.81 um x 84.47 um, 5,474.5 um2, 42.8 um2 a bit | `signoff run signoff/tonlatch_macro.toml` (tonlatch.area_um2) |
| array of 16 rows | 59.01 um x 65.76 um between rail centres, 3,880 um2 | the drawing (layout/tl_row.py) |
| column slice (tl_col) | 5.19 um x 18.44 um, 95.7 um2 | the drawing (layout/tl_col.py) |
| address block (tl_addr) | 15.73 um x 18.44 um, 290.1 um2, under the three decoders | the drawing (layout/tl_addr.py) |
| the same register file from standard cells | 7,634 um2 die, 6,907 um2 core, read access 4.27 ns at ss, -40 C, 1.6 V, unsized: sky130_fd_sc_hd latches and muxes placed and routed by the OpenROAD flow | figures given with the issue of the drawn macro, not run here |
| worst read-to-write coupling | RBLA(n) to its own WBL(n), 0.657 fF; a read line to another column's write line at most 0.005 fF | `signoff extract signoff/tonlatch_macro.toml tonlatch`, then `python3 layout/couplings.py build/extracted/tonlatch.spice` |
| extracted wiring | 2,498 fF in 13,140 capacitors | the same run (tonlatch.wiring_fF) |
| the kit's front-end rules on gates and their Vt implants, which signoff's DRC passed broken (design notes, note 33): diffusion 0.25 um past a gate (poly.7), hvtp and lvtn 0.18 um around the gates they mark and clear of the others (hvtp.3, hvtp.4, lvtn.3a, lvtn.4b), lvtn 0.38 um from hvtp (lvtn.9) | 0 breaks over 2,888 gates | `make rules` (layout/front_end.py, flat on the drawn macro; in CI) |

### Pins

Every signal pin is a metal-2 shape on the bottom edge, from y = 0 to 0.70 um (the
router's access strip, which the LEF leaves open), at the x below; VDD and VSS are
metal-4 stripes at both ends over the whole height. Each input carries the gate area
it drives (ANTENNAGATEAREA) and each output its drain area (ANTENNADIFFAREA), from the
schematic's sizes, so that your router can repair antennas on the nets into the
macro. The table is printed from the LEF by `python3 layout/pin_table.py
lef/tonlatch.lef`.

| pin | direction | metal | x (um) | y (um) | width (um) | antenna area (um2) |
|---|---|---|---|---|---|---|
| CLK | input | met2 | 14.060 | 0.00 to 0.70 | 0.30 | gate 0.4500 |
| WE | input | met2 | 8.400 | 0.00 to 0.70 | 0.30 | gate 0.2760 |
| WA0 | input | met2 | 16.460 | 0.00 to 0.70 | 0.30 | gate 2.3250 |
| WA1 | input | met2 | 4.400 | 0.00 to 0.70 | 0.30 | gate 1.3500 |
| WA2 | input | met2 | 6.800 | 0.00 to 0.70 | 0.30 | gate 1.3500 |
| WA3 | input | met2 | 7.600 | 0.00 to 0.70 | 0.30 | gate 1.3500 |
| D0 | input | met2 | 19.920 | 0.00 to 0.70 | 0.32 | gate 0.1890 |
| D1 | input | met2 | 28.160 | 0.00 to 0.70 | 0.32 | gate 0.1890 |
| D2 | input | met2 | 30.740 | 0.00 to 0.70 | 0.32 | gate 0.1890 |
| D3 | input | met2 | 38.980 | 0.00 to 0.70 | 0.32 | gate 0.1890 |
| D4 | input | met2 | 41.560 | 0.00 to 0.70 | 0.32 | gate 0.1890 |
| D5 | input | met2 | 49.800 | 0.00 to 0.70 | 0.32 | gate 0.1890 |
| D6 | input | met2 | 52.380 | 0.00 to 0.70 | 0.32 | gate 0.1890 |
| D7 | input | met2 | 60.620 | 0.00 to 0.70 | 0.32 | gate 0.1890 |
| REA | input | met2 | 9.200 | 0.00 to 0.70 | 0.30 | gate 0.8280 |
| REB | input | met2 | 5.200 | 0.00 to 0.70 | 0.30 | gate 0.8280 |
| RAA0 | input | met2 | 6.000 | 0.00 to 0.70 | 0.30 | gate 2.3250 |
| RAA1 | input | met2 | 10.830 | 0.00 to 0.70 | 0.30 | gate 1.3500 |
| RAA2 | input | met2 | 12.430 | 0.00 to 0.70 | 0.30 | gate 1.3500 |
| RAA3 | input | met2 | 10.030 | 0.00 to 0.70 | 0.30 | gate 1.3500 |
| RAB0 | input | met2 | 3.600 | 0.00 to 0.70 | 0.30 | gate 2.3250 |
| RAB1 | input | met2 | 11.630 | 0.00 to 0.70 | 0.30 | gate 1.3500 |
| RAB2 | input | met2 | 13.260 | 0.00 to 0.70 | 0.30 | gate 1.3500 |
| RAB3 | input | met2 | 15.660 | 0.00 to 0.70 | 0.30 | gate 1.3500 |
| QA0 | output | met2 | 21.955 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QA1 | output | met2 | 26.125 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QA2 | output | met2 | 32.775 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QA3 | output | met2 | 36.945 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QA4 | output | met2 | 43.595 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QA5 | output | met2 | 47.765 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QA6 | output | met2 | 54.415 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QA7 | output | met2 | 58.585 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QB0 | output | met2 | 23.230 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QB1 | output | met2 | 24.850 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QB2 | output | met2 | 34.050 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QB3 | output | met2 | 35.670 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QB4 | output | met2 | 44.870 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QB5 | output | met2 | 46.490 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QB6 | output | met2 | 55.690 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| QB7 | output | met2 | 57.310 | 0.00 to 0.70 | 0.32 | diffusion 0.7308 |
| VDD | power | met4 | 0.00 to 1.00, 63.81 to 64.81 | 0 to 84.47 | 1.00 |  |
| VSS | ground | met4 | 1.40 to 2.40, 62.41 to 63.41 | 0 to 84.47 | 1.00 |  |

### LEF and power

`lef/tonlatch.lef` is the abstract your place-and-route flow reads: CLASS BLOCK, SIZE
64.810 BY 84.470, ORIGIN 0 0, the pins above, and obstructions over the whole block on
li1 and metal 1, and on metal 2 and 3 above the 0.70 um pin strip (and over what else
the strip holds on those layers). `make layout` writes it from the drawn GDS
(layout/lef.py), and signoff checks that the committed copy equals it and that it is
true of the layout (lef check: size, every pin on its own net's metal, all metal under
a PIN or an obstruction).

Connect power by dropping vias from your grid onto the metal-4 stripes, at both ends:
each stripe is joined to every metal-1 rail of the rows and of the periphery by a
stack of vias at the rail. Metal 4 holds only the stripes, so your grid's metal-5
straps can cross the macro and drop vias onto them; keep your own metal 4 and every
other signal off the macro (the LEF obstructs li1 to metal 3 and pins the stripes).

## Drawn row

![tl_row, the WWLB driver and the first bit cells](tl_row.png)

![tl_row, whole](tl_row_whole.png)

![tl_row, its three decoders with the address lines over them](tl_row_decoders.png)

The word row is drawn by one klayout.db script (layout/tl_row.py). The three decoders
sit at its left end, then the WWLB inverter, then eight bit cells, drawn alike with
every other one mirrored in x, so that like column lines face each other at the cell
edges, with a 0.44 um gap where two read lines would face. Taps, contacts, li and
metal-1 rails are centred on the row's top and bottom edges, so you tile rows mirrored in pairs and they share their rails. The column lines
(WBL, RBLA, RBLB) and each port's eight address lines run vertically in metal 2 through
the row, the address lines over their own decoder. Each decoder input is a metal-1
track under them, and a row's address is the pattern of vias where its inputs meet the
true or the complement line of each bit. The wordlines run in metal 3 over the cells.

| figure | value | source |
|---|---|---|
| row, rail centre to rail centre | 59.01 um x 4.11 um, 242.5 um2 | the drawing (layout/tl_row.py) |
| bit cell | 5.19 um x 4.11 um, 21.3 um2 | the drawing |
| pair of columns, mirrored, with the read gap | 10.82 um | the drawing |
| row per bit, decoders included | 30.3 um2 | the drawing |
| row bounding box, with well and implant overhang | 279.34 um2, 34.9 um2 a bit | `signoff run signoff/tonlatch_row.toml` (tl_row.area_um2) |
| DRC, row and four-row stack | no violation in the kit's KLayout deck or Magic's full rules | the same run |
| front-end rules, row and four-row stack (poly.7, hvtp.3, hvtp.4, lvtn.3a, lvtn.4b, lvtn.9) | 0 breaks over 140 and 560 gates | `make rules` |
| LVS, row | 128 devices and 62 ports match | the same run |
| LVS, four-row stack (words 15, 0, 15, 0) | 512 devices and 50 ports match | the same run |
| worst read-to-write line coupling | 0.037 fF a row, RBLA(n) to its own WBL(n); none to another column's WBL | `signoff extract signoff/tonlatch_row.toml tl_row` |
| facing read lines, RBLB(n) to RBLB(n+1) | 0.23 fF a row, across the 0.44 um gap | the same extraction |
| 16-word array of rows | 16 x 242.5 um2 = 3,880 um2, periphery not included | the drawing |

For comparison, the published cell takes 7.25 um2 a bit in 45 nm, and the SKY130 6T
cell of "Custom 6T SRAM bit cell, taped out" takes 51.69 um2.
