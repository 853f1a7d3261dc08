Design review table
===================

The plan was reviewed twice before design work: once before any circuit was drawn
(R1 to R8), and once before the row was drawn and the model fitted (R9 to R13). The
review of the first landing found one more fault, the cell's device count. Each row
gives the failing case, its severity, the fix, and the test or run that covers it.
"Schematic" means the hand-written leaf netlists with estimated wire loads;
"extracted" means the drawn word row (layout/tl_row.py) extracted by signoff, in all
16 rows of the array.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The end of a write races the next word's data onto WBL: pattern at ss_cold with
       the checkerboard, WWL falling 1.1 to 1.7 ns after the CLK rise while new D
       reaches WBL in about 1.3 ns.
     - high
     - tl_wdrv latches D while CLK is high, so WBL cannot move from the CLK rise to the
       CLK fall.
     - Bench writehold (D inverted 1 ns after the CLK rise that ends a write), row
       r1_writehold_reads and r1_wbl_hold at tt in CI: 0 bit errors, WBL held 9.7 ns
       after WWL falls (extracted). Outside CI, ss_cold and fs_cold: 0 bit errors
       (schematic). Pattern at every corner in CI.
   * - R2
     - Benches start from unknown states: standby from an operating point leaves cells
       metastable, and the write bench counts a flip for a cell that already held the
       value.
     - high
     - Every bench reaches a known state by writes or an .ic, and refuses its figure
       where a storage node sits within VDD/4 of mid-rail.
     - Pattern, power, standby, writehold and disabled check every storage node at the
       end; the write bench presets the opposite value. The power bench's guard caught
       a real case (design notes, note 2).
   * - R3
     - A read line floats when its port is disabled: standby at ff_hot after a read of 0,
       and REA = 0 while port B works.
     - high
     - tl_rx has a clamp to VSS gated by ENB = !RE; a disabled port reads 0.
     - Bench disabled, rows r3_disabled_reads and r3_clamp at tt in CI: 0 bit errors,
       port A's lines at most 14.8 mV above ground (extracted; 0.07 mV on the
       schematic, the rest is coupling from port B's read line beside it and its
       wordline above); standby ends with both ports disabled after reads of 0.
   * - R4
     - The pass hands over to the feedback before the loop settles: write_flip at
       ss_cold, a cell judged while WWL is still high.
     - high
     - A write is judged after WWL has fallen and the feedback closed, in both
       directions, from a cell preset opposite.
     - Bench write, 200 samples, ss_cold and ss_hot in CI (row write_flip): every
       sample flipped both ways (schematic, design notes, note 11).
   * - R5
     - The feedback pMOS holds a stored 0 only down to its threshold: hold margin at
       ss_cold, 180 mV at mean - 5 sigma with the published pMOS-only feedback.
     - high
     - The plan's fallback: the feedback is a transmission gate, its nMOS gated by
       WWLB, made once a row by tl_wwlb.
     - Bench hold, 200 samples in CI: 472 mV at mean - 5 sigma (ss_cold) and 475 mV
       (ss_hot), a stored 0 settles under 0.2 mV (schematic, design notes, notes 4
       and 11).
   * - R6
     - CI's time does not close: ten whole-macro pattern runs at 10 min each, plus
       samples, the model and faults, run past 30 min.
     - medium
     - The pattern bench overlaps a write and two reads a cycle (34 cycles); faults aim
       at short benches; CI prints each bench's time.
     - .ci/run prints each bench's time and the total; see the closing note of each
       landing.
   * - R7
     - The read line's high was undefined: an operating point gives 237 mV more high
       than a 50 MHz read reaches (ss_cold, one seed).
     - high
     - The high is v(RBL) where the output latch closes in a 50 MHz read started from
       RBL = 0; the trip is the same sample's receiver at DC.
     - Bench readline, 200 samples at ss_cold in CI: 262.8 mV at mean - 5 sigma
       (334.8 mV mean, 14.39 mV sigma, schematic).
   * - R8
     - The read chain inverts once, so every bit reads complemented.
     - high
     - tl_olat inverts (Q = !DIN).
     - Pattern compares Q with the data written (0 bit errors at every corner); the
       checker's test fails a complemented read.
   * - R9
     - Storage-node probes fail on the extracted row: the extraction is flat (xb0_s),
       so v(xdut.xarr.xr5.xb0.s) goes missing and the mid-rail checks with it.
     - high
     - tl_row's schematic is flat, typed by cells/netlists.py from tl_bit, tl_dec and
       tl_wwlb, with inner nets named as the extraction names them; every mid-rail
       check counts the storage nodes it found and fails below 128.
     - Pattern at all five corners, access at ss_cold and ss_hot, standby, power,
       writehold and disabled, each on the extracted row: every run printed 128 of
       128 storage nodes found. A run that finds fewer fails.
   * - R10
     - One drawn row cannot carry the address lines of all 16 words: identical rows
       would tap the same lines and decode the wrong words.
     - high
     - The row's twelve decoder inputs are pins at its decoder end; the address-line
       bus and its taps stay in tl_array with their whole wire estimate; only the bit
       lines run through the row.
     - Bench row (the extracted row alone, its twelve pins driven by tl_adrv as in
       the macro): 0 bit errors at tt, ss_cold, ss_hot, ff_hot and fs_cold (row
       row_function). Pattern, 0 bit errors at every corner with 16 extracted rows.
   * - R11
     - Listing tl_row takes tl_dec and the WWLB driver out of their benches, and would
       leave an ideal source for WWLB in the write bench.
     - medium
     - tl_wwlb is a leaf cell, used by tl_row and by the write and hold benches;
       tl_dec's stand-in bench is write.
     - tl_dec and tl_wwlb are judged on bench write, tl_wwlb on hold too: write_flip
       200 of 200 at ss_cold and ss_hot, hold 472 mV at mean - 5 sigma (schematic).
       No bench drives WWLB from an ideal source.
   * - R12
     - The model cannot fit a sigma from its own bench: its row has no samples, so
       every sigma and failure probability is 0.
     - high
     - Means from nominal block runs; each sigma from the kit's threshold mismatch
       times a sensitivity from nominal runs; the bench fails on a sigma of 0.
     - Bench model at ss_cold against 200 samples of the same bench (schematic):
       read-line margin sigma 14.66 mV against 14.39 mV (readline), write settle sigma
       116.9 ps against 126.9 ps (write), hold margin sigma 10.13 mV against 10.45 mV
       (hold); at ss_hot, write 31.1 against 32.8 ps, hold 8.79 against 9.42 mV. The
       bench fails on a sigma of 0 (tested). A write pass at minimum width
       (fault_circuit_2) moves the nominal write settle at ss_cold from 938 to 1314 ps
       and the write failure probability from 5.2e-20 to 3.9e-3 (bench model, ss_cold,
       on a patched copy), which row model_write_fail catches.
   * - R13
     - The model bench can double CI's time: its fault reruns it after every other
       check.
     - medium
     - Nominal block sweeps only, at most about 100 short runs a corner, its minutes
       stated; its fault aims at one row at one corner.
     - Bench model: 78 nominal runs a corner, two at once, about 3 minutes a corner
       (ss_cold), its minutes stated (20); its fault aims at one row at ss_cold. CI
       prints each check's time.
   * - Device count
     - tl_bit held 13 devices (11 and an in-cell WWLB inverter) while the documents
       said 12.
     - low
     - WWLB is made once a row by tl_wwlb; tl_bit has 11 devices and a WWLB port.
     - cells/tl_bit.spice holds 11 transistors; cells/netlists.py reports 120 devices
       in the row (8 x 11, 3 x 10, 2), which LVS matches against the drawn row. Hold,
       write and read line rerun at ss_cold and ss_hot (design notes, note 11).
