# tonlatch: design notes

Each failure met while designing, with its symptom, cause and fix, newest last. Figures
name the run that made them (bench, corner, schematic or extracted).

## 1. Pattern bench stopped at a clock edge, and ran far too slowly

- Symptom: the first pattern run at tt (schematic) stopped at 80 ns with "Timestep too
  small ... trouble with node vsclk#branch", after four minutes for 80 of 690 ns.
- Cause: the deck's 20 ps output step also capped ngspice's internal step (TMAX
  defaults to TSTEP), so every quiet stretch of each cycle was taken in 20 ps steps;
  and trapezoidal integration rang at the 50-ohm-driven clock edge until the step
  collapsed.
- Fix: gear integration, the KLU solver, and a 0.5 ns step cap (truncation-error
  control still refines every edge). 100 ns of the macro then took 27 s against
  220 s, and the whole pattern at tt ran in 3 min 13 s (three variants side by side),
  with 0 bit errors.

## 2. Power bench refused its own figure

- Symptom: the power bench at tt (schematic) measured 95.6 uA but printed no figure:
  its end-of-run guard (design review R2) found a storage node 0.37 V from mid-rail.
- Cause: the run stopped exactly at the CLK rise that ends the last write; a 1 being
  written sits at VDD - Vt through the nMOS write pass until the wordline has fallen
  and the feedback pass has closed. The guard was right to refuse.
- Fix: the run stops a quarter cycle after the 32nd rise, and the current is averaged
  between the 16th and 32nd rises, found on CLK itself. (Since note 24 the bench
  starts from the checkerboard, and these are the 18th, 2nd and 18th rises.)

## 3. A stored 0 sits above ground in hold

- Symptom: an operating point of tl_bit alone at ss_cold (WWL = 0, WBL = 0) gives
  S = 0.28 V for a stored 0.
- Cause: in hold, the feedback pass's gate (WWL) is at 0 V and F = 0, so the pMOS
  passes a 0 only towards its threshold; S is held by subthreshold currents alone
  (design review R5).
- Consequence: see note 4, where the hold bench showed it costs the hold margin.

## 4. Hold margin missed at ss_cold with the published pMOS-only feedback

- Symptom: hold bench, ss_cold, 200 mismatch samples, first-cut cell (schematic): hold
  noise margin 312.0 mV mean, 26.5 mV sigma, mean - 5 sigma = 179.6 mV against 250 mV;
  S's settled low 279 mV mean, 336 mV worst. ss_hot passed (416.8 mV).
- Cause: note 3. Cold, the pMOS feedback (body at VDD) sinks S only by subthreshold
  current, so S floats up to where picoamps balance (the simulator's gmin among
  them), and the lobe that stores 0 shrinks to I1's trip minus that level. A four
  times wider lvt pMOS reached only 249 mV over 40 samples.
- Fix: the plan's fallback for R5: the feedback is a transmission gate, an nMOS gated
  by WWLB beside the pMOS, with WWLB made inside the cell by a minimum inverter, so
  the ports stay the published cell's (12 devices, stated as a change from the
  published cell). Hold bench, 200 samples (schematic): 524.3 mV mean, 10.45 mV sigma,
  472 mV at mean - 5 sigma (ss_cold); 522.6 mV, 9.42 mV, 476 mV (ss_hot); S's stored
  0 settles at 0.02 to 0.18 mV.

## 5. Write of 1 failed after the structure change

- Symptom: write bench, ss_cold, nominal (schematic), first-cut sizes with the new
  feedback: the write of a 1 did not hold.
- Cause: the lvt write pass lifts S only to about 0.75 V at ss, -20 C; a standard-Vt
  I1 (trip about 0.6 V) brought SB down only to 0.77 V within 2 ns, so F never rose
  and the closing loop restored the 0.
- Fix: I1's pull-down nfet_01v8_lvt at 1.68 um and the write pass at 0.84 um: F
  settles 0.97 ns after WWL rises (nominal), 1.49 ns at worst over 200 samples; every
  one of 200 samples flipped in both directions at ss_cold and ss_hot. Cost: 3.1 nA
  a cell under a stored 0 at ff_hot, inside the cell's standby budget.

## 6. Hold bench read a settled low far too soon

- Symptom: S's "settled" low read 1.6 mV after a 2 us settle on the first-cut cell,
  whose operating point sits at 0.28 V.
- Cause: picoamp currents charge the femtofarad node over fractions of a second.
- Fix: a 1 s transient from .ic, checked at 0.5 s and 1 s; no figure if it moved.

## 7. Read-line receiver slow and its trip too spread

- Symptom: readline bench with the first-cut tl_rx: from the trip to OUT on a read of 1
  took 1.09 ns at ss_cold and 1.31 ns at fs_cold (keeper on, nominal, schematic), and
  at fs_cold the margin was about 200 mV mean, 22 mV sigma over 10 samples (about
  90 mV at mean - 5 sigma, an estimate from 10 samples).
- Cause: the trip sits near the pull-down's threshold, so a small pull-down's mismatch
  is the trip's; and the first cut's L = 1 um keeper loaded OUT and took most of a
  cycle to restore a high line at ss_cold.
- Fix: pull-down nfet_01v8_lvt 5.04/0.15 um (trip sigma 5.5 mV), pull-up hvt 0.84/0.30
  um, keeper and its series device at 0.42/0.15 um. readline, ss_cold, 200 samples
  (schematic): 339.7 mV mean, 14.15 mV sigma, 269 mV at mean - 5 sigma against 120 mV.
  The receiver's own share of the read (trip to OUT) is still 0.42 to 0.60 ns at
  ss_cold, fs_cold and ss_hot against the plan's 0.4 ns sub-budget; the cell's share
  is far under its 1.8 ns, so the pair meets its 2.2 ns sum.

## 8. The kit's pfet_01v8_hvt is abnormally strong at W = 0.42 um, L = 0.4 to 0.5 um, ss

- Symptom: a receiver pull-up candidate of 0.42/0.45 um put the trip at 0.69 V at
  ss_cold but 0.55 V at fs_cold; a tl_bit candidate at L = 0.5 um failed BSIM4's
  parameter check at ss (Dsub < 0).
- Cause: in the kit's ss section only, pfet_01v8_hvt at W = 0.42 um and L from 0.4 to
  0.5 um carries 76.6 uA at |Vgs| = |Vds| = 1.5 V, -20 C, against 19.2 uA at
  L = 0.15 um (also at 85 C; tt, ff and fs do not show it; L >= 0.55 um and W = 0.5 um
  behave).
- Fix: no device of tonlatch uses that size (the receiver's pull-up is 0.84/0.30 um).

## 9. Read wordlines overlapped at an address change

- Symptom: access bench, ss_cold (schematic), first-cut tl_dec and tl_adrv: a read of
  1 for an address step 4 to 5 (bit 0 rising) or 13 to 5 (bit 3 falling) took 0.25 ns
  longer from wordline to OUT than a step that changes every bit; the old read
  wordline fell 0.19 to 0.37 ns after the new one rose, and the old cell, storing 0,
  held the read line down meanwhile.
- Cause: tl_dec turned a wordline off through one 0.42 um hvt NAND4 pull-up, slower
  than its driver turned the next one on; in tl_adrv the gated bit's complement line
  AC0 went through a third stage (inverter, NAND2, driver) and fell after AT0 rose.
- Fix: tl_dec's NAND4 pull-ups 0.84 um, driver 3 um hvt / 1.5 um; tl_adrv drives every
  complement line one stage from its pin and every true line two, and gates bit 0 by
  a NOR2 line driver with a shared ENB header, so a line always falls before its
  partner rises. The old wordline now falls at least 0.09 ns before the new one rises
  (ss_cold, rising bit); worst read access at ss_cold went from 2.48 ns to 2.30 ns
  (access, schematic).

## 10. The receiver settles slowly near its trip

- Symptom: a ramped copy of tl_rx, used to time the read line's crossing in the access
  bench, read the trip 65 mV above the DC sweep's 489 mV (ss_cold, schematic); after a
  step to 0.50 V, OUT still sat at 0.97 V 10 ns later.
- Cause: near its trip the skewed inverter's output is pulled by two nearly balanced
  weak currents, so it settles over hundreds of nanoseconds.
- Fix: the access bench takes the trip for its stage breakdown from a copy of tl_rx
  with its input tied to its output (488.7 mV, equal to the DC sweep). The figure
  read_access_ns is measured to OUT itself, so it is not affected. The receiver's
  share of a read (0.55 to 0.64 ns at ss) stays over the plan's 0.4 ns sub-budget,
  while the whole read is 2.30 ns against the 4.0 ns schematic target.

## 11. The cell held 13 devices where the documents said 12

- Symptom: review of the first landing: tl_bit held the 11 devices of the cell plus
  the in-cell WWLB inverter of note 4, 13 devices, while the README, the cell's header
  and note 4 said 12.
- Cause: note 4 counted the inverter as one device.
- Fix: the plan's fallback for R5 taken whole: WWLB is made once a row by tl_wwlb
  (nfet_01v8 0.84 um, pfet_01v8_hvt 0.84 um) for the eight feedback nMOS of the row,
  and tl_bit has 11 devices with a WWLB port. The hold and write benches drive WWLB
  through tl_wwlb, loaded as in the row. Runs, 200 samples, schematic: hold noise
  margin 524.3 mV mean, 10.45 mV sigma (ss_cold), 522.6 mV, 9.42 mV (ss_hot); write:
  all 200 samples flipped in both directions at ss_cold and ss_hot, settle 0.67 to
  1.54 ns (ss_cold), 0.44 to 0.65 ns (ss_hot), WWLB falls 0.13 to 0.18 ns after WWL
  rises (ss_cold); read line, ss_cold: margin 340.0 mV mean, 14.3 mV sigma.

## 12. The model missed read access at tt by 16 %

- Symptom: bench model at tt: model read access 0.833 ns against 0.992 ns from the
  whole macro (access, extracted row), 16 % against the 15 % limit; at ss_cold the
  error was 1.6 %.
- Cause: the read slice timed only a rising read line, the slow case at ss_cold. At tt
  the macro's slowest edge is a falling read line (a read of 0 after 1), whose receiver
  stage is 0.23 ns against 0.09 ns rising.
- Fix: the slice times both directions in one run (RBLA1 rising, RBLA0 falling, each
  with the other 14 cells of its column), and the model takes the slower sum. Bench
  model, before the change of note 13: 4.1 % (tt), 1.6 % (ss_cold), 3.2 % (ss_hot),
  4.4 % (ff_hot), 4.1 % (fs_cold).

## 13. The passives crossing moved no figure

- Symptom: make crossings: writehold, disabled and access printed the same figures at
  ss_cold (res and cap high) and ss_cold_lowrc (res and cap low).
- Cause: the macro has no kit resistor or capacitor; its estimated wire loads were
  fixed capacitors, and the extracted row's wiring capacitance is one extraction.
- Fix: every estimated wire load (tl_array, tonlatch, the block benches, the model's
  slice) is written as its value times the kit's capacitance-corner factor sw_fox_cap
  (0.81 low, 1 typical, 1.19 high). make crossings then: access 2.22 ns at
  ss_cold_lowrc against 2.32 ns at ss_cold (access, extracted), write wordline off
  1.19 against 1.23 ns (writehold), disabled read line 8.4 against 8.2 mV. The
  extracted row's own wiring capacitance still does not follow the corner: signoff
  extracts it once (the pending list, row crossings).

## 14. The write missed the project's bound once taken at its boundary

- Symptom: bench model at ss_cold (schematic cell, 2 ns pulse) printed a write failure
  of 5.2e-14 ppm a cell from a linear tail: 9.03 sigma from a 938 ps settle and a
  117 ps linear sigma. Searched along the sensitivity direction, the write of 1 stops
  settling within the pulse at 5.15 sigma, and the refined boundary lies at 5.16 sigma:
  Q = 1.2e-7 a cell, 120 times over the project's 1e-9 (bench model's search, ss_cold).
- Cause: the settle time steepens with the write pass's and I1's thresholds. S rises
  only to a threshold under the rail through the nMOS pass, and I1's lvt pull-down
  turns SB with little overdrive, so a few sigma of both more than doubles the settle,
  and from about 6 sigma on the cell never flips. Near the mean the settle is linear
  enough that 200 samples matched the linear sigma within 8 %, which hid the tail.
- Fix: the write pass and I1's pull-down, which the boundary's direction names (0.79
  and 0.61 of it, then XMP2 at 0.12), were widened. Attempts, each the write of 1's
  refined beta from the boundary search at ss_cold (schematic, exploration runs of the
  bench model's search on the write bench):

  | XMNW (um) | XMN1 (um) | nominal settle (ps) | beta (sigma) |
  |---|---|---|---|
  | 0.84 | 1.68 | 938 | 5.16 (landed cell) |
  | 0.84 | 2.52 | 890 | 5.95 |
  | 1.26 | 1.68 | 823 | 7.15 |
  | 1.26 | 2.52 | 778 | 8.35 |
  | 1.68 | 2.52 | 725 | 10.20 |

  The cell took 1.26 um and 2.52 um, and this note claimed that the 2.3 sigma over the
  bound would cover the wiring that the drawn cell adds. No run showed it; run on the
  drawn row with the kit's own mismatch, the write of 1 fell to 5.84 sigma, and the
  cell was widened again (notes 22 and 23). The write of 0 lay at 14.2 sigma (bench
  model, ss_cold, schematic).

## 15. Poly contacts too close to p-diffusion in the redrawn row

- Symptom: Magic's full rules reported 73 errors in the redrawn row ("poly contact
  spacing to P-diffusion < 0.235um", licon.9 with psdm.5a) at the contacts above the
  pMOS and at the decoder inputs.
- Cause: the poly contacts were spaced 0.19 um from p-diffusion, the rule for
  n-diffusion. Against p-diffusion the rule is 0.235 um.
- Fix: the contact row under the VDD tap sits 0.42 um below the rail (0.19 um from the
  n-tap), and inside each decoder the nMOS band moved down 15 nm, so the input contacts
  sit 0.19 um from n- and 0.235 um from p-diffusion. The row stayed 3.90 um tall.

## 16. A diffusion notch too close to a decoder gate

- Symptom: "N-Diffusion overhang of nFET < 0.25um" (poly.7) once in each decoder.
- Cause: the NAND4 stack's 1.0 um diffusion narrowed to the driver's 0.75 um only
  0.16 um past the last stack gate.
- Fix: the step moved to 0.25 um past the gate.

## 17. Via pads crowding the VDD rail

- Symptom: metal-1 spacing of 0.125 um (m1.2) at every climb of WWL to its track.
- Cause: the via's metal-1 pad, 0.13 um around the via, reached within 0.125 um of the
  centred VDD rail.
- Fix: the via sits 15 nm below its contact.

## 18. The read buffer's pMOS could not stay beside the taller I1

- Symptom, while placing the resized cell: with 1.26 um fingers, I1's lvt pull-down
  needs the n-well edge 0.34 um above it, while MP3 beside it needs the well 0.18 um
  below its diffusion, and no one well edge serves both.
- Cause: MP3 shared a poly column with MN3, right beside I1's fingers.
- Fix: MP3 has its own poly over the read passes, where no pMOS stood, joined to the SB
  gates by a poly bar. The well steps between the two regions (2.34 um over the tall
  fingers, 2.10 um elsewhere), and the WWLB driver widened from 1.00 to 1.24 um so the
  step stays 0.34 um from bit 0's fingers.

## 19. Mirrored columns slowed the read through their facing read lines

- Symptom: after the row was redrawn (note 18 and the column order of R17), read access
  at ss_cold rose from 2.32 ns to 2.60 ns (access, extracted), while the model's read
  slice, whose other 14 rows are schematic cells with estimated wire, stayed at 2.37 ns,
  so model_read_access missed at fs_cold (15.7 %) and ff_hot (15.0 %).
- Cause: mirroring alternate cells took every read line away from the next column's
  write line but put RBLB(n) beside RBLB(n+1) at minimum gap, 0.386 fF a row. With a
  checkerboard the two lines move in opposite directions during the read, so the
  coupling counts about twice against the weak follower that lifts the rising line.
  The address lines of a port, in the order T0 C0 T1 C1 and so on, also face their
  complements, which always move oppositely (0.44 fF a row). Neither coupling was in
  the slice.
- Fix: a 0.44 um gap between the facing RBLB lines, after every even bit, cut their
  coupling to 0.22 fF a row (the row grows from 57.01 um to 58.77 um), and read access at
  ss_cold came back to 2.46 ns (access, extracted). The read slice now carries the
  14 missing rows' couplings as estimated capacitors between the lines (3.1 fF between
  facing read lines, 6.2 fF between neighbouring address lines) and their decoder-input
  tracks. Model against the macro, on exploration runs of the slice: 0.0 % (tt), 10.9 %
  (ss_cold), 6.2 % (ss_hot), 6.5 % (ff_hot), 2.2 % (fs_cold).

## 20. CI over its CPU budget and its time after the boundary search

- Symptom: .ci/run on a clean clone (with make crossings running beside it) took
  2604 s and 182.6 core-minutes of CPU, against the plan's 170 core-minutes and the
  25-minute aim. Bench model used 3223 core-seconds and its fault 930, and the fault's
  rerun of the model at ss_cold ran one ngspice at a time for about a quarter of an
  hour while nothing else ran.
- Cause: the boundary search at a failure row's corner is about 280 runs, and the
  model ran them one after another, so the row's corner set CI's wall time twice, once
  in the main run and once in the fault. The write of 0 at ss_cold was refined four
  times (16.48, 14.24, 14.68, 14.12, 14.16 sigma) although its row prints the floor
  from 9 sigma on.
- Fix: the model runs up to three runs at once where they do not depend on each other
  (the sensitivity runs, the gradient at the boundary, the importance samples, the
  supplies of the curve, and the slice beside the whole macro's access run), and a
  refinement stops once beta lies 2 sigma past the floor after one update. Bench model
  at ss_cold and fs_cold then took 6 min 16 s together (signoff sim, two corners at
  once), with the same figures at the write of 1 (8.355 sigma, sampled 7.4e-17) and
  the read (17.84 sigma), and the write of 0 at 14.24 sigma against 14.16.
- Still missed: on a clean clone with nothing beside it, .ci/run then took 1735 s and
  189.1 core-minutes (both configurations SIGNOFF PASS). The wall time fell, the CPU
  did not, and the budget stands in signoff/pending (ci_cpu) with the next savings to
  try.

## 21. Standby nearly tripled after the write was widened

- Symptom: standby at ff_hot (extracted row, every cell storing 0 under a high WBL)
  rose from 0.193 uA to 0.552 uA when the write pass went from 0.84 to 1.26 um and
  I1's pull-down from 1.68 to 2.52 um (note 14), though the low-Vt width that sits
  off under the full supply grew by half. With the schematic row it was 1.336 uA.
- Cause: the kit's low-Vt nMOS leaks far more per um in its bins between about 1 and
  5 um at L 0.15 um: 0.24 nA/um at 0.42 um, 0.38 at 0.84, 1.00 at 1.26, 1.91 at 1.68
  and 3.46 at 2.52 (ff, 85 C, VDS 1.95 V). Bench leakage splits a cell's current by
  device at ff_hot: a stored 0 leaks 10.07 nA with I1 as one 2.52 um device (8.72 nA
  of it in I1, 1.26 nA in the write pass), and 3.87 nA with I1 as the two drawn
  1.26 um fingers (2.51 nA in I1). 128 such cells plus a periphery of 46.7 nA give
  the bench's figure to within 0.1 nA in each schematic case below.
- Fix: I1's two fingers and the write pass take L = 0.18 um. At that length the same
  kind leaks 0.11 to 0.17 nA/um at every width, and at 0.75 V of gate and drain
  (ss, -20 C), where I1 turns SB during a write, it drives 5 % more per um at 2.52 um
  and 13 % more at 1.26 um; at full gate drive it gives up 9 %. The bit cell grows
  0.03 um in x, since each longer gate must keep 0.415 um (lvtn.3b) from the
  standard-Vt gates beside it. Standby at ff_hot, each device in turn (bench standby):

  | cell | row | standby (uA) | a stored 0 (nA) |
  |---|---|---|---|
  | I1 one 2.52 um device, write pass 1.26 um, both L 0.15 | schematic | 1.336 | 10.07 |
  | I1 two 1.26 um fingers, L 0.15 | schematic | 0.541 | 3.87 |
  | the fingers at L 0.18, the write pass at 0.15 | schematic | 0.262 | 1.69 |
  | the fingers and the write pass at L 0.18 | schematic | 0.123 | 0.60 |
  | the fingers and the write pass at L 0.18 | extracted | 0.133 | |

  A stored 1 under a low WBL now leaks 0.89 nA, 0.64 nA of it in the two read passes
  (0.84 um, L 0.15), so a macro storing all 1s would draw about 0.16 uA (estimate from
  bench leakage, not a standby run). The write at ss_cold on the drawn row settles
  its 1 in 1.122 ns against 1.113 ns at L 0.15 (bench write, nominal).
- Since: note 23 widened the write pass and I1's fingers to 1.47 um at L = 0.18 um. A
  stored 0 now leaks 0.65 nA (0.37 nA in I1's fingers, 0.19 nA in the write pass) and
  a stored 1 0.91 nA (bench leakage, ff_hot, schematic cell), and standby at ff_hot is
  0.140 uA (bench standby, ff_hot, extracted), under the 0.3 uA that leaves the whole
  macro inside the plan's 0.5 uA.

## 22. The model took the standard nMOS's mismatch four times too small

- Symptom: 200 instances of nfet_01v8 at 0.42/0.15 um, at tt with the kit's mismatch
  on, spread their delvto by 54.8 mV, where the model took 13.4 mV from A_Vt /
  sqrt(W L); at 2.52/0.15 um 8.8 mV against 5.5 mV. The low-Vt nMOS and the pMOS kinds
  agreed.
- Cause: for nfet_01v8 the kit writes its threshold mismatch inside swx_vth and
  multiplies it by the device's length, width and area factors (its delvto lines in
  the combined models). The other kinds add their mismatch outside the factors, so
  A_Vt / sqrt(W L) holds for them. The datasheet blamed the model's low write sigma on
  parameters other than the threshold, but the kit varies only the threshold here.
- Fix: model.sigma_vt multiplies the nfet_01v8 sigma by the kit's three factors,
  (0.064 / L + 0.992) (0.245 / W + 0.965) (0.056 / (W L) + 0.999) with W and L in um.
  Bench sigmas draws every device kind and size that the model's spaces hold, 200
  instances each at one operating point, and row model_sigma_vt fails where the kit's
  spread and the model's sigma differ by more than 3 standard errors of the deck
  (bench sigmas, tt):

  | kind | W / L (um) | kit (mV) | model (mV) |
  |---|---|---|---|
  | nfet_01v8 | 0.42 / 0.15 | 59.03 | 55.45 |
  | nfet_01v8 | 0.75 / 0.15 | 29.46 | 27.44 |
  | nfet_01v8 | 0.84 / 0.15 | 24.93 | 24.33 |
  | nfet_01v8 | 1.00 / 0.15 | 18.67 | 20.41 |
  | nfet_01v8 | 1.50 / 0.15 | 14.80 | 14.13 |
  | nfet_01v8_lvt | 0.84 / 0.15 | 15.89 | 15.37 |
  | nfet_01v8_lvt | 1.47 / 0.18 | 11.60 | 10.61 |
  | nfet_01v8_lvt | 5.04 / 0.15 | 5.95 | 6.27 |
  | pfet_01v8_hvt | 0.42 / 0.15 | 23.84 | 21.91 |
  | pfet_01v8_hvt | 0.75 / 0.15 | 18.04 | 16.40 |
  | pfet_01v8_hvt | 0.84 / 0.15 | 14.67 | 15.49 |
  | pfet_01v8_hvt | 0.84 / 0.30 | 10.55 | 10.96 |
  | pfet_01v8_hvt | 2.00 / 0.15 | 10.40 | 10.04 |
  | pfet_01v8_hvt | 3.00 / 0.15 | 8.09 | 8.20 |

  No size lies outside; the largest ratio is 1.10, and a standard error of a
  200-instance spread is 5 % of it. The write of 0, which carries I2's pull-down and
  the decoder's nMOS, and the write of 1 were rerun (note 23); the read at fs_cold,
  which rests on low-Vt and high-Vt devices, lies at 17.83 sigma (bench model,
  fs_cold) against 17.84 before.

## 23. The write's boundary fell under the bound on the drawn cell

- Symptom: the model's write search run on the drawn row's bit 0 (with its write
  decoder, WWLB driver and write-data driver, and the kit's own mismatch of note 22)
  found the write of 1 at 5.84 sigma at ss_cold, and importance sampling there gave
  0.0029 +- 0.0009 ppm a cell, over the project's 0.001 ppm; row model_write_fail
  missed. The same cell as a schematic gave 8.36 sigma.
- Cause: the drawn row adds about 1.0 fF on S, 2.3 fF on SB and 0.5 fF on F, 20 to
  70 % of those nodes (the design review's fifth round, on signoff's extraction of
  tl_row), so the nominal write of 1 settles in 1.12 ns at ss_cold against
  0.77 ns on the schematic, and fewer sigma of the pass's and I1's thresholds stop it
  within the 2 ns pulse. Note 14 had claimed margin for this wiring without a run.
- Fix: the write pass and each of I1's two fingers widened together. The row's
  height is set by the write pass, which stands vertically beside the fingers, so I1
  takes the pass's width at no further area. Attempts, bench model at ss_cold, the
  write's space on the drawn row (nominal settle from the same run):

  | write pass, I1 finger (um) | sigma of nfet_01v8 | cell | write of 1 (sigma) | write of 0 (sigma) | settle of 1 (ps) | row height (um) |
  |---|---|---|---|---|---|---|
  | 1.26, L 0.15 | A_Vt / sqrt(W L) | drawn | 5.31 | 12.97 | | 3.90 |
  | 1.26, L 0.18 | the kit's | schematic | 8.36 | 13.81 | 769 | |
  | 1.26, L 0.18 | the kit's | drawn | 5.84 | 11.99 | 1122 | 3.90 |
  | 1.47, L 0.18 | the kit's | schematic | 9.92 | 14.20 | 720 | |
  | 1.47, L 0.18 | the kit's | drawn | 7.30 | 11.57 | 1047 | 4.11 |
  | 1.68, L 0.18 | the kit's | drawn | 8.56 | 11.28 | 1003 | 4.32 |

  The cell takes 1.47 um: the write of 1 lies 1.3 sigma over the bound on the drawn
  row, sampled 8.0e-8 +- 2.9e-8 ppm, and row model_write_fail prints the floor. The
  cost is 0.21 um of row height (230.1 to 242.5 um2 a row, 28.8 to 30.3 um2 a bit) and
  7 nA of standby at ff_hot (0.133 to 0.140 uA, note 21). 1.68 um would give 1.3 sigma
  more for another 0.21 um. The read at fs_cold is unchanged, 17.83 sigma.
- Still near: at fs_cold, where the slow nMOS pass meets a fast pMOS in I1, the write
  of 1 lies at 6.17 sigma, 3.3e-10 a cell (sampled 2.1e-10 +- 0.7e-10), inside the
  project's 1e-9 but the nearest boundary of the five corners (make characterise,
  drawn row). The row's corner is ss_cold, so CI does not watch fs_cold's write. The
  1.68 um cell would add margin there, at a row 4.32 um tall: with the plan's 18 um
  column periphery under 16 rows, the macro would take about 59.0 x 87.1 = 5,140 um2
  before its straps, against 4,940 um2 at 1.47 um and the plan's 5,500 um2 aim (an
  estimate from the plan's floorplan, not a drawing). The 1.47 um row keeps the plan's
  4.10 um height. Should the drawn macro's wiring move
  this boundary under 6.0 sigma, the 1.68 um cell is the answer.

## 24. CI over the design review's 120 core-minutes

- Symptom: three clean-clone runs of .ci/run took 164, 189 and 199 core-minutes
  against the plan's 170, and the design review asked for 120 or less before the
  whole macro's extraction goes under every macro bench (R27). Bench model took about
  77 core-minutes, and the feedback-gate fault reran 400 write samples (859
  core-seconds).
- Cause: the model computed in CI what no row reads (the curves against supply, the
  boundaries at every corner, the hold sigma), started one ngspice process a point
  (about 2 s of each spent reading the kit), and a fault reran a long sampled row.
- Fix, each attempt measured on a clean clone with nothing beside it (8 cores):

  | attempt | what it costs | .ci/run (core-minutes) | wall (s) |
  |---|---|---|---|
  | before (note 20) | | 189.1 | 1735 |
  | the model computes in CI only what its rows read, each search's and sampling's points share one ngspice process, and each fault aims at the shortest row that catches it | the curves, every corner's boundaries, the hold sigma and the comparison with samples leave CI for `make characterise`; the feedback-gate fault is caught by a stored 0's level in hold (row r5_stored_0) rather than by write_flip | 125.5 | 1188 |
  | the read slice takes steps of at most 50 ps rather than 10 ps | each stage within 3 ps; the model's read access error moves by at most 0.6 points (9.95 to 9.63 % at ss_cold) | 122.7 | 1159 |
  | the power and standby benches start from their stored words by .ic (patterns.py writes the .ic with the stimulus) rather than spending 14 and 16 cycles writing them; power keeps the fill's last two cycles before its unchanged 16-cycle window, standby one cycle that raises the write lines before its quiet microsecond | supply current 137.55 to 137.49 uA (power, tt), standby 0.1405 to 0.1396 uA (standby, ff_hot); the power run 396 to 301 core-seconds in CI, standby 304 to 154 | 115.6 | 1114 |

  Bench model now prints 1888 core-seconds (81 runs, five corners) and its fault 499,
  against about 4,600 (the design review's count) and 930 before; every row keeps
  its figure, within the changes the table states.
- Tried and not taken (each a nominal run on this machine, one thread): steps of at
  most 1 ns rather than 0.5 ns in the pattern bench saved 7 % of its CPU (320 s against
  343 s at tt), too little for a coarser simulation of the main function; a quiet
  window in standby shorter than 1 us raises the figure, since the current still falls
  (0.1463 uA 100 to 200 ns after the clock stops, 0.1435 at 200 to 300 ns, 0.1404 at
  900 to 1000 ns, bench standby at ff_hot, extracted).
- Met: 115.6 core-minutes and 1114 s on 8 cores, both configurations SIGNOFF PASS;
  .ci/run now fails over the plan's 170 (R21). Of the 7,870 core-seconds that CI
  prints, the pattern runs take 36 % (nine runs, about 320 s each), the model and its
  fault 30 %, the write and read-line samples 17 %.

## 25. A write failure probability over 1 stopped the plots

- Symptom: `doc/plots.py --model` refused the characterisation of fs_cold: "write_fail
  must be probabilities (0 to 1)", at 1.95 for 1.4 V.
- Cause: at 1.4 V, fs_cold, the nominal cell does not settle within a 2 ns pulse, so
  both write directions have a negative beta (-1.65 and -25 sigma), and the model
  added their probabilities, 0.95 and 1.
- Fix: the sum of the directions' probabilities, a bound on either failing, is capped
  at 1 (model/run_model.py, failure; tests/test_model.py covers two failing
  directions).

## 26. The drawn receiver trips 20 mV higher, and read access missed its budget

- Symptom: read access at ss_cold on the whole extraction was 2.93 ns (bench access,
  ss_cold, extracted macro), against 2.49 ns with the row extracted and the periphery
  on estimated wires, and against the plan's budget of 2.6 ns; the limit is 5 ns. The
  worst edge is a read of 1 after 0: the read line reaches the receiver's trip 2.00 ns
  after the address, and the receiver output falls 0.93 ns later (0.61 ns before).
  Standby at ff_hot rose from 0.140 to 0.183 uA.
- Cause: the receiver's 5.04 um low-Vt pull-down cannot stand in a 4.5 um periphery
  row, so tl_col draws it as four 1.26 um fingers. The kit models low-Vt nMOS at L 0.15
  um in width bins (0.42 to 1, 1 to 3, 3 to 5, 5 to 7 um); a 1.26 um finger falls in
  the 1 to 3 um bin, which is weaker near its threshold and leaks twice as much as the
  5 to 7 um bin. Trip point with the 0.84/0.3 um pMOS, ss, -20 C, 1.5 V (one operating
  point, input tied to output): 488.7 mV for one 5.04 um device, 508.0 mV for four
  1.26 um fingers, 513.7 mV for six of 0.84 um, 511.9 mV for five of 1.0 um. The read
  line rises slowly near its high, so 19 mV more trip costs most of the delay. The
  drawn periphery's own wiring (the receiver outputs 3.8 fF, the read lines 19.7 fF
  in all) costs the rest. The same bin leaks 5.02 nA a receiver at ff, 85 C, 1.95 V
  against 2.47 nA (one operating point), which with 16 receivers is the 43 nA more of
  standby.
- Fix: tl_rx's schematic is typed as drawn, four 1.26 um fingers, so every bench sees
  the drawn receiver (readline, access, the model's read slice). Attempts at the 2.6
  ns budget, each bench access at ss_cold on the whole extraction with the receivers
  changed in the extracted netlist:

  | attempt | read access, ss_cold |
  |---|---|
  | as drawn: four 1.26 um fingers, pMOS 0.84/0.3 um | 2.93 ns |
  | six 1.26 um fingers (trip 499 mV, 50 % more gate on the read line) | 2.98 ns |
  | pMOS L 0.5 um, which brings the trip back to 486.8 mV (more gate on the read line, a weaker output rise) | 2.98 ns |
  | one 5.04 um device, as the schematic had it (not drawable in the 4.5 um row) | 2.71 ns |

  None reaches 2.6 ns, so the figure stands at 2.94 ns (bench access in CI, after the
  bus order of note 29), 41 % under the 5 ns limit,
  and the budget's miss is a row of signoff/pending. Even one 5.04 um device, which
  would need a periphery row over 6 um tall, reads 2.71 ns; the rest of the gap is the
  drawn periphery's wiring on the read lines and the receiver outputs.

## 27. Drawing the periphery: what the checks caught

- Symptom and fix, each found by `signoff run` with `--only drc,lvs` on the block alone
  (tl_col or tl_addr) or on the whole macro:

  | block | symptom | cause | fix |
  |---|---|---|---|
  | tl_addr | nsdm.2 and psdm.2 width errors at its ends | the inner n/p split, which gives the address drivers more pMOS, stepped only 0.2 um from the edge profile, leaving implant slivers under 0.38 um | the step sits 0.40 um inside each end |
  | tl_addr | licon.11 and off-grid poly in the bit drivers | gates placed at midpoints across a column that carries a gate contact | each gate 0.215 um past its left contact |
  | tl_addr | via.5a at WT0 | metal 1 cut at the line's edge left less than 0.085 um on two adjacent sides | a pad 0.32 um tall there |
  | tl_col | licon.14 and a stray pMOS that broke LVS | the keeper's gate contact sat on the corner of the receiver pMOS's wider diffusion | that pMOS moved out 0.03 um and the contact to 2.61 um from the rail |
  | tl_col | LVS: tl_wdrv's X and Y exchanged | tl_wdrv drives WBL from X while tl_olat drives Q from Y; the first drawing wired both as tl_olat | tl_wdrv has its own wiring, X in li to the driver gates |
  | tl_col | D shorted to Y | D's via pad touched the Y track in metal 1 | the Y track raised 0.18 um |
  | both, alone | diff/tap.10 at the ends of the VDD taps | a block alone stops its well flush with its edge | the well closes 0.18 um past the periphery's two outer ends in the macro (layout/tonlatch.py), and only in each block's own check |

- The whole macro then passed DRC (the kit's KLayout deck and Magic's full rules) and
  LVS at its first run; each block was also checked as it tiles (four slices, mirrored
  and across a read gap).

## 28. The LEF left li1 uncovered

- Symptom: signoff's lef check failed on the first abstract: "2876 pieces of metal
  under no PIN or OBS: li1 ...".
- Cause: layout/lef.py obstructed metal 1 to 3, as the plan says, but the kit's LEF
  counts li1 as a routing layer.
- Fix: li1 is obstructed over the whole block too; the check passes with 42 pins.

## 29. Supply current over its budget once the periphery was drawn

- Symptom: bench power at tt on the whole extraction printed 158.3 uA, against 137.5
  uA with the row extracted and the periphery on estimated wires, and against the
  plan's budget of 150 uA; the limit is 200 uA.
- Cause: the drawn periphery's wiring, about 260 fF more switched each cycle (20 uA at
  1.8 V and 50 MHz). The latch clocks are the largest part: CKL and CKLB carry 56 fF
  each (the estimate was 30 fF), and 20 fF of it between them, which the two
  complementary clocks charge twice over; the receiver outputs, the latches' own
  wiring and the write-data inputs of eight slices add about 120 fF.
- Fix tried: the bus order CKL, ENBA, CKLB, ENBB (the static clamp enable between the
  two clocks) cut their mutual capacitance to 14.8 fF and the current to 157.3 uA
  (bench power, tt, extracted macro). What is left of it lies inside the blocks,
  where the two clocks' metal-2 drops run side by side down each slice (0.48 um
  apart); the budget's miss is a row of signoff/pending.

## 30. Two slips in the characterisation runs

- Symptom: the first `make characterise` on the drawn macro started with tonlatch left
  out of its bench's cell list, and one access run beside it ended with ngspice exit
  -9 (ss_hot, build/d/all).
- Cause: model/characterise.toml keeps its own cell list, which still had the schematic
  macro's; its access runs would have simulated the hierarchical schematic, which no
  longer carries any wire. The exit was the kernel's out-of-memory kill: each
  whole-macro run holds about 1.8 GB, and five model corners with three processes each
  ran beside five access runs on a 23 GB machine.
- Fix: tonlatch joins that cell list, as it joined the CI model's, and the run was
  started again from nothing; the datasheet's runs go one after another (README,
  "Commands"). No figure of the first, stopped run is used.

## 31. The access bench understated read access, and the model read under it

- Symptom: the datasheet gave the model's read access within 10.3 % of the whole macro's
  at every corner, but bench slowest (both ports between words 7 and 8, address-unique
  data 0x78 and 0x87, steps of at most 0.1 ns) read 2.405 ns at fs_cold against the
  model's 1.965 ns, 18.3 % under (benches slowest and model at fs_cold, extracted
  macro, which the goal model_slowest_error_pct joins). Bench access printed 2.189 ns
  there.
- Cause, the bench: its 0.5 ns step cap, set for the pattern bench (note 1), let
  truncation-error control take the receiver output's slow crossing coarsely: the bench
  of the fix below read 2.366 ns at fs_cold (extracted macro) with a 0.2 ns cap, 2.404
  ns with 0.1 ns and 2.403 ns with 0.05 ns. And it read only words 4, 5, 10 and 13,
  while the slowest read steps both ports between words 7 and 8: 0.34 ns from pin to
  address line against 0.26 ns for words 5 and 10 (fs_cold).
- Cause, the model: its read slice timed words 5 to 10, and the receiver outputs drove
  nothing, where in the macro each drives its output latch and 3.8 to 4.3 fF of column
  wire. At fs_cold, 1.5 V, the slice read 2.002 ns; stepping 8 to 7 made it 2.231 ns,
  the output latch's gates 2.308 ns, and the column wire 2.535 ns.
- Fix: the access benches start from stored words by .ic, with no write cycles, and step
  at most 0.1 ns; halving the cap moved no corner's figure by more than 0.52 % (ss_hot;
  extracted macro, all five corners). Bench access adds both ports 7 to 8 and 8 to 7 to
  its reads, and its worst edge is now 8 to 7 at every corner: 1.197 ns (tt), 3.023 ns
  (ss_cold), 2.219 ns (ss_hot), 0.952 ns (ff_hot), 2.404 ns (fs_cold). The slice steps 8
  to 7 and times port B's bits 2 and 3, whose facing read lines move oppositely, each
  receiver into an output latch and the column wire of the macro's extraction (4.05 fF).
  Model against the macro: 3.8 % (tt), 3.3 % (ss_cold), 3.5 % (ss_hot), 5.0 % (ff_hot),
  2.0 % (fs_cold), now over the transistors at every corner (bench model). The slice
  itself reads 5.4 % over at fs_cold, 1.5 V: its receivers are schematic cells whose
  unshared drains put 1.46 um2 of junction on the output against 0.71 um2 drawn; with
  the drawn areas it read 2.484 ns. Its 50 ps steps keep each stage within 5 ps of 10
  ps steps (fs_cold at 1.4 and 1.5 V, ss_cold at 1.5 V, tt at 1.8 V).

## 32. CI over its CPU budget in one run after the finer access steps

- Symptom: a clean-clone run of .ci/run on 11c906e took 194.4 core-minutes against the
  plan's 170 and failed on the budget alone; every configuration was SIGNOFF PASS.
- Cause: an access run of the whole extraction takes about 220 s against 123 s before
  the 0.1 ns steps of note 31 (fs_cold, one thread), and CI runs eight of them (access
  twice, the model's five, wirecap) and bench slowest; in the second run below, against
  af14656's run (123.5 core-minutes), bench model rose from 1989 to 3219 core-seconds,
  access from 165 to 374, wirecap from 110 to 203. The rest was the shared machine: in that run the
  unchanged macro bench took 597 core-seconds, against 424 in af14656's.
- Fix: none in the benches. A second clean-clone run of the same commit took 161.9
  core-minutes, within the budget, with the same figures and the macro bench at 435
  core-seconds; the pattern runs, which share the machine with the access runs, took
  3326 against 2695, and a clean-clone run of 78208bd (documents and comments only)
  took 145.6 core-minutes. The budget's margin is 8 to 24 core-minutes in these runs. Savings that would
  change the access figures (no lead cycle, the slowest deck for wirecap) would save
  about 5 core-minutes and were not taken.
- Since: two clean-clone runs of dbbca59, which changed only implants and one
  diffusion step (note 33) and printed the same figures, took 204.8 and 233.5
  core-minutes and failed on the budget alone; every bench took longer in step, model
  4603 and 5465 core-seconds, pattern 4013 and 4481. A clean-clone run of 1b92e5c
  took 198.4 core-minutes, again over with the same figures. On the idle machine bench slowest
  took 99 s on dbbca59 and 92 s on 9260bdd, against 76 s under CI's load in 11c906e's
  run: the machine ran slower, and at its pace CI needs cuts of 14 to 27 % to stay
  within 170.

## 33. Front-end rules that signoff's DRC passed

- Symptom: a run of the kit's front-end rules on 9260bdd found, where signoff's DRC
  passed: poly.7 three times in each row, lvtn.4b 16 times in each bit cell, hvtp.3
  61 times in the address block. The kit's own KLayout deck (sky130A.lydrc, its
  front-end section switched on, run here on a copy outside the repository) found
  these and lvtn.9 too: flat, 16 times in each row and once in each column slice.
- Cause: each decoder's p diffusion narrowed from the pull-ups' 0.84 um to the
  driver's 0.75 um only 0.16 um past the last pull-up gate (note 16 moved only the n
  step). The bit cell's lvtn reached 0.14 um past its gates in y and 0.11 um in x;
  Magic's rules check only the gate-to-gate sums (0.36 um, 0.74 um), not the
  enclosure. The address block's hvtp stopped at the nsdm edge, 0.15 um past its p
  diffusion (0.125 um at the block's ends). The hvtp that each well carried came
  0.20 um from the tall fingers' lvtn and 0.175 um from the receivers'.
- Fix: the p step sits 0.25 um past the gate, as the n step. lvtn reaches 0.18 um past
  every gate it marks and stays 0.235 um from the standard-Vt gates beside them. Over
  the tall fingers, and over the WWLB driver's side next to bit 0, hvtp starts at
  2.77 um, 0.38 um above their lvtn and 0.18 um under the pMOS; in the receivers'
  row of each slice it starts 2.385 um from the rail. Periphery hvtp reaches 0.28 um
  from the VDD rail, 0.18 um past the p diffusion. No device changed: LVS matches as
  before, and the extraction differs only in the decoders' VDD source areas (0.189
  to 0.193 um2) and in 105 of its 13,140 capacitors, each from VDD to a decoder's
  nodes, its wordlines or address lines, by at most 0.025 %.
  `make rules` (layout/front_end.py) checks poly.7, hvtp.3, hvtp.4, lvtn.3a, lvtn.4b
  and lvtn.9 flat on the row, the stack and the macro in CI: 0 breaks. The kit's
  deck, run as above on the three cells, reports nothing.

## 34. CI over its CPU budget at the machine's slower pace

- Symptom: a clean-clone run of .ci/run on 7c976ff took 223.7 core-minutes against the
  plan's 170 and failed on the budget alone, every configuration SIGNOFF PASS. A
  signoff run of tonlatch alone on the same tree took 234 core-minutes (14,048 CPU-s,
  37 minutes on 8 cores).
- Cause: mostly the machine. The pattern deck at tt took 532 CPU-s alone, against
  about 320 s in 11c906e's run, and an 8-cycle cut of it took 118 to 150 s within one
  hour with the same figures. Two costs of the benches added to it. The model timed
  the whole macro on the access deck, 10 cycles, at each of its five corners and again
  in the write-pass fault, though its slice models only the slowest read. And each
  whole-macro deck's .ic held 384 nodes: in every Newton iteration of the operating
  point ngspice zeroes each held node's matrix row against every node of the circuit,
  so the slowest deck's operating point took 134 of its 205 CPU-s at ss_cold, where
  plain Newton fails from the held state and gmin stepping follows.
- Fix:
  - The model's transistor reference is bench slowest's deck (3 cycles, both ports
    from word 7 to 8 and back): the access bench's worst edge at every corner, and the
    read that the slice models. It reads 3.0230 ns at ss_cold against the access
    bench's 3.0227 ns, and the model at ss_cold took 1,000 CPU-s. Bench wirecap scales
    the same deck: 3.3218 ns against 3.3149 ns on the access deck (ss_cold).
  - .ic holds each cell's S alone, and the operating point sets SB and F: the
    operating point took 18.4 s against 26.5 s at ss_hot and 54 s against 77 s at
    ss_cold (0.3 ns runs of the access deck). Access at ss_cold (3.0227 ns), power at
    tt (157.32 uA) and standby at ff_hot (0.18265 uA) read as before.
  - ngspice's heap on transparent huge pages (GLIBC_TUNABLES=glibc.malloc.hugetlb=1,
    set by the Makefile and .ci/run): an 8-cycle pattern deck took 128.6 CPU-s against
    137.3 s beside it, with the same figures.
  - A refined boundary over 2 sigma past the floor is not sampled, the rule that
    already stops the refinement and the characterisation's sampling: its row prints
    the floor whatever the samples say (the write of 0 at 11.57 sigma sampled 8e-30 a
    cell, the read at 16.44 sigma 2.8e-62). CI drops 64 write runs at ss_cold, 64 in
    the write-pass fault and 64 read-line runs at fs_cold.
  - The standby bench takes steps of at most 2 ns: at ff_hot it took 47.7 CPU-s
    against 114.8 s beside it, and read 0.182651 uA against 0.182654 uA.
- Tried and not taken, each on a copy of a run's deck on this machine:

  | change | result |
  |---|---|
  | noopiter: gmin stepping at once | the slowest deck at ss_cold took 97 CPU-s against 205 s, same figures; but plain Newton converges at the other corners, and there the operating point took 56 s against 26 s (access, ss_hot), power 326 s against 309 s, standby 185 s against 140 s |
  | bypass=1 | the 8-cycle pattern deck took 129.8 s against 127.8 s; the slowest deck 7 % less, with read access moved from 3.02304 to 3.02315 ns |
  | the write bench's trim on its first pulse alone | the second pulse came out 11.4 ps wider, outside 1950 to 2010 ps |
  | the model's block decks without the macro's extraction | 21.7 s against 21.2 s a slice: ngspice expands only the subcircuits a deck places |
  | itl4 of 25 or 50; the Sparse solver | the same iterations; Sparse slower than KLU |
  | four runs at once against eight, or ten on eight cores | no less CPU a run (145 to 152 s, 143 to 148 s, 137 to 146 s) |
  | the pattern deck with steps of at most 1 or 2 ns | no saving on an 8-cycle cut (107.4 and 102.7 s against 102.0 s), and the storage split moved (350.3 and 353.2 mV against 348.7 mV) |
  | the read slice's .ic on S alone | 13.5 s against 14.1 s |
- Result: four clean-clone runs of .ci/run, every configuration SIGNOFF PASS with the
  same figures but model_read_access (3.7 % tt, 3.3 % ss_cold, 3.5 % ss_hot, 4.7 %
  ff_hot, 2.0 % fs_cold) and wirecap (3.3218 ns): 3014631 took 204.8 core-minutes,
  e72f10e 178.3, 06f793e 189.4 and e638b47 (documents only) 192.9, each over the
  budget of 170. The benches' work fell
  by about a fifth, but the machine's pace moves a run by a quarter: the write bench's
  400 unchanged samples took 1321 core-seconds in e72f10e's run and 1724 in
  06f793e's. The budget line still fails CI at this pace.

## 35. CI over its CPU budget on the run of record

- Symptom: the clean-clone run of .ci/run on 83f08fa took 196.9 core-minutes against
  the plan's 170 (tonlatch 181.5, tonlatch_macro 9.0, tonlatch_row 6.0), every
  configuration SIGNOFF PASS, and CI failed on its budget line alone.
- Cause: work that no row reads, and steps that no figure needs:
  - the model sampled the write of 1's boundary at ss_cold (64 runs), which no row
    reads, and fitted the read slice at five supplies at every corner, where its law
    has three constants;
  - the write-pass fault reran the whole model at ss_cold, the read slice and the
    whole macro's slowest read among it, to fail the write row alone;
  - pattern, macro and row stepped at most 0.5 ns through the quiet 15 ns of every
    cycle;
  - the slowest deck also timed both ports from word 7 to 8, a cycle that only the
    access bench needs, which times it at the read access rows' corners;
  - the write bench held S, SB and F of 23 cells by .ic;
  - each point of a line search ran as a process of its own, reading the kit and the
    netlist again: 25 of the failure bench's 33 processes at ss_cold;
  - the model ran up to three processes a corner beside signoff's own jobs, so its
    five corners shared 8 cores with up to 15 runs of their own.
- Fix:
  - Bench failure (run_model.py --failure) finds each failure figure at its boundary
    at its row's corner; bench model times read access alone. The fault runs failure
    at ss_cold: 210 core-seconds against 538.
  - Importance sampling at a boundary runs under `make characterise` only.
  - CI fits the read slice at 1.4, 1.65 and 1.95 V, where the law's three constants
    meet it exactly; `make characterise` keeps five supplies. At ss_cold the law then
    reads 3.081 ns at 1.5 V, against 3.154 ns from the slice run there and 3.122 ns
    from the five-supply fit.
  - pattern, macro and row take steps of at most 2 ns. The full pattern deck at tt
    took 17,480 iterations against 19,524 (442 against 507 CPU-s side by side), with
    0 of 1088 bit errors and Q within 1 uV at every sampling.
  - The slowest deck reads word 8 for a cycle from the operating point, then word 7:
    3.0307 ns at ss_cold (3.0230 ns after a cycle from word 7 to 8) and 2.4159 ns at
    fs_cold (2.405 ns). The read lines and receivers start fully settled on word 8,
    so the edge reads a little slower.
  - The write bench holds each cell's S, and the operating point sets SB and F: two
    samples at ss_cold printed the same figures to the last digit.
  - A line search runs its points in one ngspice session (pipe mode, each point's
    commands sent when the last has ended; a point that quits ends the process and
    the next starts another): bench failure took 82 points in 11 processes at ss_cold
    against 32, 234.8 against 283.4 CPU-s, with the same figures. Its first cut failed
    at fs_cold: the read-line body's save list continues on "+" lines, which a deck
    joins and ngspice's input does not, so the cells' nodes went unsaved and the bench
    printed no margin (a storage node within VDD/4 of mid-rail). The session now joins
    each continuation to its line.
  - The model runs one ngspice process at a time, as the plan's section 3 has it. In
    the run of 867459c its five corners started together with three processes each,
    up to 15 runs of 0.8 to 1.7 GB beside signoff's own on 8 cores, and the read
    slice took 50 to 132 s a run against 16 to 23 CPU-s alone. One at a time, bench
    failure took 213.2 CPU-s at ss_cold in 7 processes, and bench model 136.1 CPU-s at
    tt, with the same figures.
- Tried and not taken, each on a copy of a run's deck beside the original:

  | change | result |
  |---|---|
  | .nodeset for .ic on the slowest deck (S alone, or S, SB and F) | 64 of its checks failed: the operating point lost stored states |
  | trtol 20, or reltol 2e-3 (an 8-cycle cut of the pattern deck) | 24 % and 19 % fewer iterations, but the cut's end split moved from 348.7 to 372.0 and 357.4 mV: a looser truncation error |
  | Gear of order 3 or 4; vntol 1e-5 | the same 1014 timepoints; 4357 against 4404 iterations |
  | the pattern deck with steps of at most 5 ns | 3905 against 3939 iterations at 2 ns |
  | power with steps of at most 2 ns | 156.375 against 157.322 uA: the average moves, so power keeps 0.5 ns |
  | disabled and writehold with steps of at most 2 ns | the clamp's peak 17.35 against 17.47 mV; writehold 44.6 against 46.4 CPU-s with the same figure: both keep 0.5 ns |
  | the write bench with steps of 200 or 500 ps for its 50 ps | half the iterations, but the write of 1 settled in 968 and 1023 ps against 1019 ps, and the pulses moved 17 ps |
  | the read-line bench with steps of 200 or 500 ps | 0.2 to 0.4 s saved of about 2 s a sample, the margin moved 0.05 to 0.4 mV |
- Result: clean-clone runs of .ci/run, every configuration SIGNOFF PASS: 21c3278 took
  158.3 core-minutes (tonlatch 144.7), 85746b2 151.4 (tonlatch 136.8), 867459c 166.0
  (tonlatch 150.9, bench model 1821 core-seconds) and 2de2325 141.5 (tonlatch 128.0,
  tonlatch_macro 7.9, tonlatch_row 5.3; 1434 s on 8 cores; bench model 561
  core-seconds). Row model_read_access reads 3.3 %
  (tt), 1.7 % (ss_cold), 2.9 % (ss_hot), 4.5 % (ff_hot) over and 2.0 % under
  (fs_cold); wirecap 3.33 ns; every other figure as before, and each figure the same
  in all four runs. The benches that did not change
  (readline, hold, access, power, standby, disabled, writehold) took 2,297
  core-seconds in the run of record, 2,074 and 1,909 in the first two runs here, 2,138
  in 867459c's and 1,728 in 2de2325's: part of the fall is the machine's pace, and
  part, in the last run, the cores no longer shared with the model's extra
  processes.
