tonlatch pattern: checkerboard and inverse at 50 MHz, both read ports
* The whole macro (every block as transistors) writes 0x55/0xAA to all 16 words, then
* the inverse, one write a cycle, while port A reads the word written one cycle before
* and port B the word written two cycles before (benches/patterns.py holds the
* schedule). Every input comes through 50 ohm with 100 ps edges; every output drives
* one sky130_fd_sc_hd__inv_1. benches/pattern_check.py samples QA and QB at each CLK
* rise (the integrator's edge) and again just before the latches reopen, and counts
* the bits that differ from the data written: bit_errors.
* Parameters: vdd (from the corner), tclk_ns (clock period, 20 ns = 50 MHz).
.param tclk_ns=20
.include benches/macro_tb.spice
.include benches/pattern_stim.spice

.save v(VDD) v(CLK) v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7)
+ v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
.include benches/storage_saves.spice

* Gear integration (trapezoidal rang and stopped at a clock edge, "timestep too
* small") and KLU; steps capped at 0.5 ns, refined by truncation error at every edge.
.options method=gear klu
.tran 0.1n {35*tclk_ns*1n} 0 0.5n
* 35 cycles: the last read is sampled at the 34th rise and again
* just before the latches would reopen.

.control
set wr_singlescale
set wr_vecnames
run
wrdata pattern_q.txt v(CLK) v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7) v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
* Design review R2: every storage node must sit away from mid-rail at the end. A node
* missing from the netlist keeps the sentinel and is not counted (R9); the post fails
* unless all 128 are found.
let last = length(time) - 1
let vdd_end = v(VDD)[last]
let split_min = vdd_end
let found = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach b 0 1 2 3 4 5 6 7
    let s = -1e9
    let s = v(xdut.xarr.xr{$r}.xb{$b}_s)[last]
    if s gt -1e8
      let found = found + 1
      let split_min = min(split_min, abs(s - vdd_end/2))
    end
  end
end
let split_min_mv = split_min * 1000
echo "storage nodes found: $&found of 128"
echo "min_split_mv = $&split_min_mv"
echo "$&split_min_mv $&vdd_end $&found" > pattern_split.txt
.endc
.end
