Design review table
===================

The plan was reviewed twice before design work: once before any circuit was drawn
(R1 to R8), and once before the row was drawn and the model fitted (R9 to R13). The
review of the first landing found one more fault, the cell's device count. The landed
macro was reviewed (R14 to R18), and so was the plan of the drawn macro and its views
(R19 to R23), whose last open rows close with the drawn macro. The landing of the
boundary method, the stronger write and the redrawn row was reviewed (R24 to R27), and
the access bench after the macro was drawn (R28), and the drawn cells' front-end rules
(R29).
Each row
gives the failing case, its severity, the fix, and the test or run that covers it.
"Schematic" means the hand-written leaf netlists with estimated wire loads;
"extracted" means the drawn word row (layout/tl_row.py) extracted by signoff, in all
16 rows of the array, and, from the drawn macro on, the whole macro
(layout/tonlatch.py) extracted by signoff.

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
     - tl_wdrv latches D while CLK is high, once the clock buffers have switched after
       the CLK rise (R16).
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
     - Bench model: 78 nominal runs a corner when this was closed; since R22, 274
       runs at ss_cold, up to three at once (about 6 minutes), its minutes stated (30); its
       fault aims at one row at ss_cold. CI prints each check's core-seconds.
   * - Device count
     - tl_bit held 13 devices (11 and an in-cell WWLB inverter) while the documents
       said 12.
     - low
     - WWLB is made once a row by tl_wwlb; tl_bit has 11 devices and a WWLB port.
     - cells/tl_bit.spice holds 11 transistors; cells/netlists.py reports 120 devices
       in the row (8 x 11, 3 x 10, 2), which LVS matches against the drawn row. Hold,
       write and read line rerun at ss_cold and ss_hot (design notes, note 11).
   * - R14
     - The drawn row cannot be tiled as claimed: three rows stacked as the README said
       they tile gave 222 licon.2, 222 ct.2 and 2 li.3 errors, the taps sitting inside
       the row instead of on its edges.
     - high
     - Taps, their contacts, li and metal-1 rails centred on the row's top and bottom
       edges, so rows mirrored in pairs share them.
     - Cell tl_row_stack in signoff/tonlatch_row.toml: four rows mirrored in pairs
       (both rail junctions), DRC clean in the kit's KLayout deck and Magic's full
       rules, LVS matched, in CI. Closed.
   * - R15
     - The write's failure probability was a linear tail about 1e12 too low: 5.2e-14
       ppm printed, while the write of 1 stopped settling within the pulse at
       5.16 sigma (1.2e-7 a cell) at ss_cold.
     - high
     - Each failure found at its boundary (search along the sensitivity direction,
       HL-RF refinement, importance sampling there); the write pass widened to 1.26 um
       and I1's pull-down to 2.52 um (design notes, note 14).
     - Bench model, ss_cold (schematic cell): write boundaries 8.36 and 14.24 sigma,
       sampled 7.4e-17 +- 2.2e-17 a cell; row model_write_fail prints the floor, 2e-06
       ppm. fault_circuit_2 (write pass at 0.42 um) moves the boundary to 2.47 sigma,
       6.7e-3 a cell (sampled 9.1e-3 +- 1.6e-3), and the row fails; on the drawn row
       with the kit's mismatch (R24, R25) it moves it to 1.15 sigma, 0.126 a cell. Closed.
   * - R16
     - Inputs changing with the CLK rise at ff_hot: WBL takes the next word's data at
       0.247 ns, before the write wordline falls through VDD/2 at 0.255 ns; a
       checkerboard run outside CI read 66 of 464 bits wrong.
     - medium
     - Setup and hold of each input group characterised by a search at the slow and
       fast corners; until then the datasheet states 1.0 ns as the only tested hold.
     - The datasheet's section "Cycle" asks for inputs 1.0 ns or more after CLK rises,
       the only timing characterised. Open: the search belongs to the views and modes
       (the plan's section 7).
   * - R17
     - RBLB of one column couples 0.403 fF a row to WBL of the next, across a minimum
       metal-2 gap.
     - low
     - Alternate bit cells mirrored, so like lines face each other at the cell edges
       (WBL to WBL, RBLB to RBLB), with a 0.44 um gap between the read lines.
     - The extracted row (signoff extract, tl_row): no read line couples to another
       column's write line; the largest read-to-write coupling left is RBLA(n) to its
       own WBL(n), 0.037 fF a row. The facing read lines that mirroring made couple
       0.23 fF a row across a 0.44 um gap (design notes, note 19). The whole macro
       (signoff extract of tonlatch, layout/couplings.py): the worst read-to-write
       coupling is RBLA(n) to its own WBL(n), 0.657 fF in all; a read line to another
       column's write line at most 0.005 fF. Closed.
   * - R18
     - Three claims outran their runs: the power window had cycles without a read-line
       toggle, the stretch rows claimed corners that no run made, and the crossings
       row's stand-in left out the row's own extracted wiring.
     - low
     - The power bench has its own schedule in which every read line toggles every
       cycle; the stretch rows name only ss_cold and ss_hot; the crossings row says
       what its stand-in leaves out.
     - tests/test_patterns.py checks the power schedule from its generator's data (and
       fails a schedule with one still cycle); the README and datasheet rows; the
       pending row crossings. Closed.
   * - R19
     - The bus taps could not reach the decoder inputs without a router: twelve
       metal-1 pads on one line inside three decoders.
     - high
     - Each port's eight address lines run vertically in metal 2 over its own decoder,
       each decoder input on its own metal-1 track under them, so a row's address is a
       pattern of vias (layout/tl_row.py --address=N). This replaces R10's bus in
       tl_array: the row now carries its address lines.
     - Cell tl_row_stack (words 15, 0, 15, 0: every true and every complement line
       tapped), DRC and LVS in CI; bench row drives the lines through tl_adrv, 0 bit
       errors at every corner; pattern with the 16 rows wired as their vias. Closed.
   * - R20
     - Probes and the model break on the flat macro: names built in .control loops are
       not renamed, and the model's cell list leaves tonlatch out.
     - high
     - Literal probe names written by the generator (benches/storage_nodes.spice, a
       list that the checks loop over, and benches/access_probes.spice), which signoff
       renames on the flat extraction; tonlatch in the model's cell list, its access
       run renamed as signoff renames a deck; the read slice's wire taken from the
       macro's extraction less its two rows.
     - Every macro bench prints 128 of 128 storage nodes on the whole extraction at
       each of its corners (.ci/run); tests/test_patterns.py fails a macro name built
       at run time in any macro deck; tests/test_model.py covers the renaming and the
       slice's wire. Closed.
   * - R21
     - CI on a 2-core machine has no margin: about 9,400 core-seconds, 78 minutes on 2
       cores against CI's 120.
     - high
     - The plan budgets 170 core-minutes for the whole CI run; the model runs one
       ngspice at a time; CI prints each bench's core-seconds and the measured CPU.
     - .ci/run prints each bench's and fault's core-seconds and the whole run's CPU in
       core-minutes: 189.1 core-minutes and 1735 s on 8 cores on a clean clone, over
       the budget (design notes, note 20); 115.6 core-minutes and 1114 s after R27, and
       the run now fails over 170. With the whole macro drawn, the same work took 145.6
       to 233.5 core-minutes by the machine's pace; after note 34's savings 178.3 and
       189.4, over the budget; the run on record of 83f08fa 196.9. After note 35's
       (failure figures a bench of their own, no sampling in CI, the slice at three
       supplies, 2 ns steps where no figure moves, the slowest read's one edge, a
       search's points in one session, the model one process at a time): 158.3
       (21c3278), 151.4 (85746b2), 166.0 (867459c, three model processes a corner)
       and 141.5 (2de2325), every configuration SIGNOFF PASS. Closed.
   * - R22
     - The boundary method did not fit its budget or its space: only the cell's seven
       devices, one write direction, a write that never flips clamped to the pulse.
     - high
     - The write's space is the cell, its write-data driver, its wordline decoder and
       tl_wwlb (37 devices); each write direction has its own beta, the two added; a
       run that never flips fails; seeds fixed in the script.
     - Bench model: 274 runs at ss_cold, 193 at fs_cold, 77 to 111 elsewhere; tests/test_model.py covers the search on a plane, a cliff where the cell
       stops flipping, the cap, a failing nominal point and the sampling of a known
       tail. Closed.
   * - R23
     - The floorplan's budgets did not close: 5,708 um2 from the landed row, over the
       5,500 um2 target before straps.
     - medium
     - The row redrawn once (R14, R15, R17, R19) and the macro's budgets set from it.
     - The redrawn row is 58.77 um x 3.90 um between rail centres (229.2 um2, 28.7 um2
       a bit), its address bus inside it; 16 rows are 3,667 um2. Since widened for the
       write (R25): 59.01 um x 4.11 um, 242.5 um2, 30.3 um2 a bit; 16 rows are 3,880 um2. The
       drawn macro: 64.81 um x 84.47 um, 5,474.5 um2, 42.8 um2 a bit, with the address
       block (15.73 um) under the decoders and the column slices 18.44 um tall
       (signoff run signoff/tonlatch_macro.toml, tonlatch.area_um2). Closed.
   * - R24
     - The model took the standard nMOS's threshold mismatch four times too small:
       the kit spreads nfet_01v8 at 0.42/0.15 um by 54.8 mV, the model took 13.4 mV.
     - medium
     - model.sigma_vt follows the kit's own expression for each kind (for nfet_01v8
       its length, width and area factors); a deck compares the kit's spread with the
       model's sigma for every kind and size of the model's spaces; the boundaries
       rerun.
     - Bench sigmas (200 instances of 14 kinds and sizes, tt), row model_sigma_vt: no
       size outside 3 standard errors, worst ratio 1.10 (design notes, note 22). Bench
       model: write of 0 at 11.57 sigma and write of 1 at 7.30 sigma (ss_cold, drawn
       row), read at 17.83 sigma (fs_cold). Closed.
   * - R25
     - The write's boundary was taken on the schematic cell; design note 14's margin
       for the drawn wiring was never run.
     - high
     - The model's write space is the extracted row's bit 0 with its decoder, WWLB
       driver and write-data driver, and the write bench places the extracted row. On
       the drawn row the write of 1 fell to 5.84 sigma (0.0029 ppm), so the write pass
       and I1's fingers widened from 1.26 to 1.47 um, the row from 3.90 to 4.11 um.
     - Bench model, ss_cold: write of 1 at 7.30 sigma on the drawn row against 9.92 on
       the schematic, sampled 8.0e-8 +- 2.9e-8 ppm; row model_write_fail prints the
       floor (design notes, note 23, with the attempts at 1.26 and 1.68 um). Closed.
   * - R26
     - Standby at ff_hot nearly tripled with the write's resize (0.193 to 0.552 uA,
       extracted), over the whole macro's 0.5 uA.
     - medium
     - Cause found by bench leakage (each device's current, each resized device in
       turn): the kit's low-Vt nMOS leaks 1 to 3.5 nA/um in its 1 to 3 um bins at
       L 0.15 um. I1's fingers and the write pass take L 0.18 um, 0.11 to 0.17 nA/um.
     - Bench standby, ff_hot, extracted: 0.140 uA; row r26_standby (at most 0.3 uA).
       On the whole macro extracted, with the receivers drawn as fingers: 0.183 uA.
       The datasheet's table of each low-Vt device's leakage (design notes, note 21).
       Closed.
   * - R27
     - CI spends its CPU on figures that no row reads: 164, 189 and 199 core-minutes
       in three clean-clone runs against the plan's 170, before the macro's
       extraction goes under every macro bench.
     - high
     - In CI the model computes only what its rows read, the rest under `make
       characterise`; a search's points and a sampling's samples share one ngspice
       process; each fault aims at the shortest row that catches it; the read slice
       steps at most 50 ps; the power and standby benches start from their stored
       words by .ic; .ci/run fails over 170 core-minutes.
     - .ci/run on a clean clone: 125.5, 122.7, then 115.6 core-minutes (1114 s on 8
       cores), both configurations SIGNOFF PASS; bench model 1888 core-seconds and its
       fault 499 (design notes, note 24, with what each saving cost). Closed.
   * - R28
     - Access bench's 0.5 ns steps and four words missed the slowest read: model 18.3 %
       under (fs_cold).
     - high
     - 0.1 ns steps, ports 7 to 8; slice into output latches.
     - access, slowest, model: within 5.0 % (note 31). Closed.
   * - R29
     - signoff's DRC passed poly.7, hvtp.3, lvtn.4b and lvtn.9 breaks.
     - high
     - Diffusion step, lvtn and hvtp redrawn to the kit's values.
     - make rules in CI: 0 breaks over 2,888 gates; planted tight lvtn fails (note 33).
       Closed.
