tonlatch macro bench
.param tclk_ns=20
.include benches/macro_tb.spice
.include benches/macro_stim.spice
.include benches/macro_ic.spice

* Save the outputs and storage nodes
.save v(VDD) v(CLK) v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7)
+ v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
.include benches/storage_saves.spice

* Simulate 8 cycles
* Use Gear and steps of at most 2 ns, as the pattern bench.
.options method=gear klu
.tran 0.1n {8*tclk_ns*1n} 0 2n

.control
set wr_singlescale
set wr_vecnames
run

* Write the outputs for the post script
wrdata macro_q.txt v(CLK) v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7) v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)

* Find each storage node's distance from mid-rail
* A node missing from the netlist keeps the sentinel and is not counted.
.include benches/storage_nodes.spice
let last = length(time) - 1
let vdd_end = v(VDD)[last]
let split_min = vdd_end
let found = 0
foreach node $storage_nodes
  let s = -1e9
  let s = v($node)[last]
  if s gt -1e8
    let found = found + 1
    let split_min = min(split_min, abs(s - vdd_end/2))
  end
end
let split_min_mv = split_min * 1000

* Print the split and write it for the post script
echo "storage nodes found: $&found of 128"
echo "min_split_mv = $&split_min_mv"
echo "$&split_min_mv $&vdd_end $&found" > macro_split.txt
.endc
.end
