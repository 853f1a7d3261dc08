tonlatch write-hold bench
.param tclk_ns=20
.include benches/macro_tb.spice
.include benches/writehold_stim.spice

* Save the wordline, write lines, outputs and storage nodes
.save v(VDD) v(CLK) v(xdut.xarr.xr0.wwl) v(xdut.wbl0) v(xdut.wbl1)
+ v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7)
+ v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
.include benches/storage_saves.spice

* Simulate three cycles and half of a fourth
.options method=gear klu
.tran 0.1n {3.6*tclk_ns*1n} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run

* Write the outputs for the post script
wrdata writehold_q.txt v(CLK) v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7) v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
let last = length(time) - 1
let vdd_end = v(VDD)[last]
let half = vdd_end/2
let lo = vdd_end*0.1
let hi = vdd_end*0.9

* Time the end of word 0's write and the first move of WBL0 or WBL1
meas tran t_rise when v(CLK)=$&half rise=1 > /dev/null
meas tran t_off when v(xdut.xarr.xr0.wwl)=0.3 fall=1 > /dev/null
meas tran t_wbl0 when v(xdut.wbl0)=$&hi fall=1 > /dev/null
meas tran t_wbl1 when v(xdut.wbl1)=$&lo rise=1 > /dev/null
let t_move = t_wbl0
if t_wbl1 lt t_move
  let t_move = t_wbl1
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

* Write the split for the post script and print the times
echo "storage nodes found: $&found of 128"
echo "$&split_min_mv $&vdd_end $&found" > writehold_split.txt
if t_off gt t_rise
  let wwl_off_ns = (t_off - t_rise)*1e9
  let wbl_hold_ns = (t_move - t_off)*1e9
  echo "wwl_off_ns = $&wwl_off_ns"
  echo "wbl_hold_ns = $&wbl_hold_ns"
else
  echo "writehold: word 0's WWL fell before the CLK rise that ends the write"
end
.endc
.end
