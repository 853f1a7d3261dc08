# tonlatch: review table

One row for each finding of the design review of the plan (R1 to R8, "tonlatch: design
review of the plan"), with the bench or run that shows it closed and its state. Every
figure names its run; "schematic" means the leaf cells' hand-written netlists with
estimated wire loads (no layout exists yet).

| finding | what was changed | bench or run that shows it | state |
|---|---|---|---|
| R1: end of a write races the next data onto WBL | tl_wdrv latches D while CLK is high (transparent while low) | `writehold` (D inverted 1 ns after the CLK rise that ends a write): WWL below 0.3 V 0.64 ns after CLK rise, WBL first moves 9.7 ns later, 0 bit errors (tt, schematic, in CI); 1.25 ns and 9.5 ns, 0 errors (ss_cold, schematic, outside CI); 0.85 ns and 9.7 ns, 0 errors (fs_cold, schematic, outside CI). The pattern inverts D 1 ns after every CLK rise. | closed on the schematic; 1.4 V not yet run |
| R2: benches start from unknown states | every bench starts from writes or .ic and refuses its figure where a storage node sits within VDD/4 of mid-rail | pattern, power, standby, writehold, disabled check every written cell at the end; the power bench's guard caught a real case (design notes, 2) | closed |
| R3: a read line floats when its port is disabled | tl_rx has a standard-Vt clamp gated by ENB = !RE | `disabled` (port A off while port B toggles): 0 bit errors on both ports, port A's lines rise at most 0.065 mV (tt), 0.037 mV (ss_cold), 0.047 mV (fs_cold), schematic; `standby` ends with both ports disabled after reads of 0 | closed on the schematic |
| R4: the pass hands over to the feedback before the loop settles | write judged after WWL falls and the feedback closes, both directions, from a cell preset opposite | `write`, 200 samples a corner: every sample flipped in both directions, judged 2 ns after WWL falls; F settles 0.97 ns after WWL rises (ss_cold, nominal), 1.49 ns at worst over the samples (schematic) | closed on the schematic at ss_cold and ss_hot |
| R5: the feedback pMOS holds a stored 0 only to its threshold | the pMOS-only feedback missed: hold margin 180 mV at mean - 5 sigma (ss_cold, 200 samples, schematic; design notes, 4); the feedback became the plan's fallback, a transmission gate (nMOS gated by an in-cell WWLB) | `hold` prints s_low_mv with WBL opposite: a stored 0 settles at 0.02 to 0.18 mV; hold margin 472 mV (ss_cold) and 475 mV (ss_hot) at mean - 5 sigma, 200 samples (schematic) | closed on the schematic; the change is stated in cells/tl_bit.spice (the datasheet is not built) |
| R6: CI time budget | pattern overlaps a write and two reads a cycle (34 cycles); faults aim at short benches; CI prints each bench's time | whole `signoff run` on 8 cores: 13 min 25 s; pattern's nine runs took 305 s at most each, 1,000 mismatch samples about 2,300 core-seconds | closed for this phase (no layout, model or faults yet) |
| R7: the read line's high was undefined | high = v(RBL) where the output latch closes in a 50 MHz read from RBL = 0; trip from the same sample's receiver at DC | `readline`: high taken at the output latch's closing edge of a 50 MHz read from RBL = 0; trip from the same instance at DC with the keeper off. One seed at ss_cold: an operating point gives 1065 mV against 827 mV timed, 237 mV of false margin. 200 samples: 269 mV at mean - 5 sigma (ss_cold, schematic) | closed on the schematic |
| R8: the read chain inverts once | tl_olat inverts (Q = !DIN) | `pattern` compares Q with the data written: 0 bit errors at tt (schematic); its checker's test fails a complemented read | closed |
