# tonlatch datasheet

tonlatch is a 16-word by 8-bit register file with one write port and two independent
read ports, delivered as hard IP on SKY130 (sky130A, 1.8 V devices). It is made for a
pixel-statistics block in which two readers fetch a stored gain or threshold word in
the same cycle. Every block is a hand-written transistor netlist, and the word row is
drawn, so what you place is one row tiled 16 times with its periphery around it.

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
every result below was taken with.

## Cycle

You change every input in the high phase of CLK, after its rising edge, and hold it for
the rest of the cycle. The testbenches change them 1.0 ns after CLK rises, and no
other input timing has been characterised. While CLK is
high, the three decoders settle, the read lines develop and the receivers resolve the
addressed word, while both latch sets hold. When CLK falls, the write-data latches pass
D to the write lines (WBL) and, with WE = 1, the write wordline of WA rises. At the same
time the output latches open and pass this cycle's read. The CLK rise ends the write and
closes the output latches, so you take QA and QB at the rising edge that ends the cycle
(one cycle of latency).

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
limit leaves with 4 ns to spare at 50 MHz. The write data latch holds WBL from the CLK
rise to the next CLK fall, so new data cannot reach a cell whose write wordline is
still falling.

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

Each figure names the run that made it and its source. "Extracted" means the drawn word
row, extracted by Magic with its wiring capacitance, in all 16 rows of the array, with
the periphery (tl_ctrl, tl_adrv, tl_wdrv, tl_rx, tl_olat) from its hand-written netlists
and estimated wires. "Schematic" means a block testbench on the hand-written leaf
netlists with junction areas and estimated wire loads. "Model" means the Python
behavioural model. Mismatch rows use 200 fixed-seed samples, and a run named
`signoff sim BENCH` is `signoff sim signoff/tonlatch.toml BENCH` on this tree.

| row | limit | figure | run | source |
|---|---|---|---|---|
| pattern at tt | 0 bit errors | PATTERN_TT | `signoff sim pattern`, tt | extracted |
| pattern at every corner | 0 bit errors at every corner | PATTERN_ALL | `signoff sim pattern`, five corners | extracted |
| read access | at most 5 ns at 1.5 V, ss, -20 and 85 C | 2.26 ns (ss_cold), 1.85 ns (ss_hot) | `signoff sim access`, five corners | extracted |
| write flip | a 2 ns pulse flips all 200 samples at 1.5 V, ss, -20 and 85 C | 200 of 200 at ss_cold and 200 of 200 at ss_hot, both directions. F settles 0.67 to 1.54 ns after WWL rises (ss_cold) and 0.44 to 0.65 ns (ss_hot) | `signoff sim write`, 200 samples a corner | schematic |
| hold noise margin, ss_cold | at least 250 mV at mean minus 5 sigma | 472.1 mV (524.33 mV mean, 10.45 mV sigma) | `signoff sim hold`, 200 samples | schematic |
| hold noise margin, ss_hot | at least 250 mV at mean minus 5 sigma | 475.5 mV (522.55 mV mean, 9.42 mV sigma) | `signoff sim hold`, 200 samples | schematic |
| read-line margin, ss_cold | at least 120 mV at mean minus 5 sigma | 268.3 mV (339.96 mV mean, 14.33 mV sigma) | `signoff sim readline`, 200 samples | schematic |
| standby current | at most 5 uA at 1.95 V, ff, 85 C | 0.193 uA | `signoff sim standby`, ff_hot | extracted |
| supply current | at most 200 uA at 1.8 V, tt, 27 C, 50 MHz | 117.5 uA | `signoff sim power`, tt | extracted |
| model read access | within 15 % of the transistors at each corner | MODEL: to be filled | model bench | model |
| stretch: pattern at 1.4 V | 0 bit errors at ss_cold and ss_hot | STRETCH_1V4 | `signoff sim pattern`, vdd = 1.4 | extracted |
| stretch: pattern at 100 MHz | 0 bit errors at ss_cold and ss_hot | STRETCH_100 | `signoff sim pattern`, tclk_ns = 10 | extracted |
| own: word row alone | 0 bit errors at every corner | 0 of 192 bits at tt, ss_cold, ss_hot, ff_hot and fs_cold | ROW_RUN | extracted |
| own: write hold (R1) | 0 bit errors, WBL held at least 3 ns after WWL falls | WRITEHOLD | `signoff sim writehold`, tt | extracted |
| own: disabled port (R3) | 0 bit errors, clamped read lines at most 100 mV | DISABLED | `signoff sim disabled`, tt | extracted |

Every row but the last three is the specification's, and the two stretch rows gate
nothing. The rows marked "own" are the project's checks of its design review findings
and of the drawn row alone. In the extracted runs signoff's table labels the netlist
"schematic", because the periphery is, while the row netlist it simulated (netlists/tl_row.spice in
each run folder) is Magic's extraction. DRC and LVS of the drawn row are in
[Drawn row](#drawn-row).

### Read access against supply

![Read access against supply](read_access_supply.png)

Read access at each corner, from `signoff sim access --corner
tt,ss_cold,ss_hot,ff_hot,fs_cold` (extracted row). The worst edge at each corner is
0.99 ns (tt), 2.26 ns (ss_cold), 1.85 ns (ss_hot), 0.79 ns (ff_hot) and 1.67 ns
(fs_cold). The model's lines are drawn once the model bench has run (`doc/plots.py
--model`).

MODEL: to be filled (the model's lines in this plot, and the run that made them)

At ss_cold the access bench splits the worst read (2.26 ns) into its stages, each a
time from the same address pin crossing.

| stage | block | reached at (ns) | stage (ns) | budget (ns) |
|---|---|---|---|---|
| pin to the last address line at VDD/2 | tl_adrv | 0.28 | 0.28 | 0.6 |
| to the NAND4 output falling through VDD/2 | tl_dec | 0.56 | 0.28 | 0.9 (NAND4 and wordline) |
| to the read wordline rising through VDD/2 | tl_dec | 0.81 | 0.25 | |
| to the read line crossing the receiver trip (489 mV) | tl_bit | 1.65 | 0.84 | 1.8 |
| to the receiver output crossing VDD/2 | tl_rx | 2.26 | 0.61 | 0.4 |

The receiver takes 0.61 ns against its 0.4 ns budget because near its trip the skewed
inverter is driven by two nearly balanced weak currents. The cell's share is well under
its own budget, so the pair stays inside the 2.2 ns they were given together.

### Read and write failure probability

![Read and write failure probability against supply](failure_supply.png)

MODEL: to be filled (the plot is made by `doc/plots.py --model`, and its caption names
the model bench's run)

### Hold butterfly

![Hold butterfly at ss_cold](hold_butterfly_ss_cold.png)

One cell at ss_cold without mismatch, from `signoff sim hold --corner ss_cold
--samples 0` (schematic). Its three transfer curves were written by a copy of that
run's deck with `wrdata` lines added, run in plain ngspice, since the committed deck
writes no curves. The curve with S forced (blue) bounds both lobes. The lobe that
stores 0 is taken with the write line high and the lobe that stores 1 with it low
(red, solid and dashed), so each lobe sees the write line opposite its bit. The squares
are 525.5 mV and 628.1 mV, and the deck printed hnm_mv = 525.57 mV on the same run.

### Read-line margin

![Read-line margin over 200 samples at ss_cold](readline_margin_ss_cold.png)

The read line's high minus the receiver trip over 200 mismatch samples of 16 cells and
a receiver, keeper off, from `signoff sim readline --corner ss_cold` (schematic). Each
sample's high is the line where the output latch closes in a 50 MHz read that starts
from a low line, and its trip is the same sample's receiver swept at DC. The margin
runs from 304.4 to 386.9 mV, with a mean of 339.96 mV and a sigma of 14.33 mV, so mean
minus 5 sigma is 268.3 mV against the 120 mV limit.

## Behavioural model

The model in model/ predicts read access and the read and write failure probability
against supply at each corner. It takes its parameters from block runs at the same
corner and is compared with the transistors on read access, where it must agree within
15 %.

Read access is the sum of four stage delays, each a delay law in supply fitted from
nominal block runs at the corner.

    t_access(V) = t_line(V) + t_dec(V) + t_rbl(V) + t_rx(V)

MODEL: to be filled (the delay law of each stage, its fitted constants at each corner,
and the runs they come from)

The model's sigma of each margin is the kit's threshold mismatch of the devices that
set it, sigma_Vt = A_Vt / sqrt(W L), times a sensitivity taken from nominal runs. The
read failure probability is the chance that a read line's high falls below its
receiver's trip, and the write failure probability is the chance that a 2 ns write
pulse leaves the cell unflipped.

MODEL: to be filled (the two failure equations, their sensitivities and A_Vt values,
and their check against the 200-sample rows above)

| corner | read access, transistors (ns) | read access, model (ns) | error |
|---|---|---|---|
| tt | 0.99 | MODEL: to be filled | |
| ss_cold | 2.26 | MODEL: to be filled | |
| ss_hot | 1.85 | MODEL: to be filled | |
| ff_hot | 0.79 | MODEL: to be filled | |
| fs_cold | 1.67 | MODEL: to be filled | |

The transistor column comes from `signoff sim access` at each corner (extracted row).

## Changes from the published cell

The published cell was drawn in a 45 nm process at 1.0 V with 170 nm nMOS and 340 nm
pMOS devices, all at minimum length. In SKY130 at 1.5 V, slow and cold, two things fail
first. The read line's high sits a threshold below the supply, and the single nMOS write
pass must flip the latch through the same drop. Every change below answers one of
those, the standby limit, or a failure met in a testbench.

| published cell | tonlatch | why |
|---|---|---|
| feedback pass, one pMOS gated by the write control | transmission gate, the pMOS gated by WWL beside an nMOS gated by WWLB | a pMOS passes a 0 only down to its threshold. With the pMOS alone a stored 0 sat at 0.28 V and the hold margin was 180 mV at mean minus 5 sigma at ss_cold, against 250 mV (design notes, notes 3 and 4) |
| 10 devices a bit | 11 devices a bit, and one WWLB inverter (tl_wwlb) for the row's eight cells | the added feedback nMOS. The first cut made WWLB in every cell (13 devices), and the row now makes it once (design notes, note 11) |
| write and read passes of the process's one nMOS | low-Vt nMOS (nfet_01v8_lvt) | a low-Vt follower lifts its node about 0.1 V higher at ss, -20 C (0.85 V against 0.74 V for a 0.42 um follower at 1.5 V) |
| first inverter of the loop at minimum | its pull-down low-Vt at 1.68 um | the write pass lifts S only to about 0.75 V at ss, -20 C, and a standard-Vt pull-down did not bring SB down within 2 ns (design notes, note 5) |
| pull-ups of the process's one pMOS | high-Vt pMOS (pfet_01v8_hvt) | standby. A 0.42 um pfet_01v8 leaks 3.6 nA at ff, 1.95 V, 85 C, against 23 pA for pfet_01v8_hvt |
| read buffer at minimum | read buffer at 0.84 um | it sinks two read lines against their keepers |
| read outputs settle near 0.8 V and are used as they are | each read line ends in a skewed receiver with a keeper and a clamp (tl_rx), then an output latch that inverts back to true polarity | the read line's high is 0.80 to 0.87 V at ss_cold, far from a full level |
| four bits sharing their controls | eight bits a word row, with a write decoder and two read decoders at the row's end | the macro's word width |

### Device of each pass gate

| gate | device | W / L (um) | gated by | reason |
|---|---|---|---|---|
| write pass, WBL to S | nfet_01v8_lvt | 0.84 / 0.15 | WWL | the highest 1 through an nMOS. At twice minimum, F settles 0.97 ns after WWL rises, against 1.34 ns at 0.42 um (write bench, ss_cold, nominal, schematic) |
| feedback pMOS, F to S | pfet_01v8_hvt | 0.42 / 0.15 | WWL | opens the loop for a write. Minimum, because F equals S in hold and neither feedback device carries current. High-Vt like every pMOS of the cell, since the plan's first choice, a low-Vt pMOS of L = 0.35 um, leaks 370 nA at ff, 1.95 V, 85 C |
| feedback nMOS, F to S | nfet_01v8 | 0.42 / 0.15 | WWLB | holds a stored 0 at ground, which the pMOS alone cannot do. Minimum and standard-Vt, because it carries no current in hold and the pMOS beside it passes the high |
| read pass A, R to RBLA | nfet_01v8_lvt | 0.84 / 0.15 | RWLA | the highest read line. Twice minimum for speed and for a threshold mismatch 1/sqrt(2) of minimum's |
| read pass B, R to RBLB | nfet_01v8_lvt | 0.84 / 0.15 | RWLB | as read pass A |

nfet_01v8_lvt has no model under W = 0.42 um in the kit, so no low-Vt device is
narrower than that. Note that the kit's ss section makes a 0.42 um pfet_01v8_hvt with L
from 0.4 to 0.5 um abnormally strong (76.6 uA against 19.2 uA at L = 0.15 um, at 1.5 V,
-20 C), so tonlatch uses no device of that size (design notes, note 8).

## Drawn row

![tl_row, the WWLB driver and the first bit cells](tl_row.png)

![tl_row, whole](tl_row_whole.png)

The word row is drawn by one klayout.db script (layout/tl_row.py). The three decoders
sit at its left end, then the WWLB inverter, then eight bit cells, all drawn alike in
the same orientation. Rows abut on their supply rails, mirrored in pairs, and on the
vertical bit lines (WBL, RBLA, RBLB in metal 2). The wordlines run in metal 3 over the
cells. The twelve decoder inputs are metal 1 pins at the decoder end, since the
address-line bus and its taps are placed in the array outside the row.

| figure | value | source |
|---|---|---|
| row, rail centre to rail centre | 55.93 um x 4.10 um, 229.3 um2 | the drawing (layout/tl_row.py) |
| bit cell | 5.16 um x 4.10 um, 21.2 um2 | the drawing |
| row per bit, decoders included | 28.7 um2 | the drawing |
| row bounding box, with well and implant overhang | 247.96 um2, 31.0 um2 a bit | `signoff run signoff/tonlatch_row.toml --only drc,lvs` (tl_row.area_um2) |
| DRC | no violation | the same run |
| LVS | 120 devices and 38 ports match | the same run |
| 16-word array of rows | 16 x 229.3 um2 = 3669 um2, periphery not included | the drawing |

For comparison, the published cell takes 7.25 um2 a bit in 45 nm, and the SKY130 6T
cell of "Custom 6T SRAM bit cell, taped out" takes 51.69 um2.
