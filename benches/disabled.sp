tonlatch disabled-port bench
.param tclk_ns=20
.include benches/macro_tb.spice
.include benches/disabled_stim.spice

* Save the outputs, port A's read lines and the storage nodes
.save v(VDD) v(CLK)
+ v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7)
+ v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
+ v(xdut.rbla0) v(xdut.rbla1) v(xdut.rbla2) v(xdut.rbla3)
+ v(xdut.rbla4) v(xdut.rbla5) v(xdut.rbla6) v(xdut.rbla7)
.include benches/storage_saves.spice

* Simulate six cycles and the seventh clock's high half
.options method=gear klu
.tran 0.1n {6.6*tclk_ns*1n} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run

* Write the outputs for the post script
wrdata disabled_q.txt v(CLK) v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7) v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
let last = length(time) - 1
let vdd_end = v(VDD)[last]
let half = vdd_end/2

* Find port A's highest read line from port B's first read
meas tran t_from when v(CLK)=$&half rise=2 > /dev/null
let tend = time[last]
let rbla_max = 0
foreach line xdut.rbla0 xdut.rbla1 xdut.rbla2 xdut.rbla3 xdut.rbla4 xdut.rbla5 xdut.rbla6 xdut.rbla7
  meas tran rmax max v($line) from=$&t_from to=$&tend > /dev/null
  if rmax gt rbla_max
    let rbla_max = rmax
  end
  unlet rmax
end

* Find the split of words 0 and 1, the list's first 16 nodes
.include benches/storage_nodes.spice
let split_min = vdd_end
let found = 0
let index = 0
foreach node $storage_nodes
  let s = -1e9
  let s = v($node)[last]
  if s gt -1e8
    let found = found + 1
    if index lt 16
      let split_min = min(split_min, abs(s - half))
    end
  end
  let index = index + 1
end
let split_min_mv = split_min*1000

* Print the line high and write the split for the post script
echo "storage nodes found: $&found of 128"
echo "$&split_min_mv $&vdd_end $&found" > disabled_split.txt
let rbla_max_mv = rbla_max*1000
echo "rbla_max_mv = $&rbla_max_mv"
.endc
.end
