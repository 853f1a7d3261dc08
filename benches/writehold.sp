tonlatch write-hold case (design review R1): data inverted 1 ns after the write ends
* The whole macro writes 0x55 to word 0; 1 ns after the CLK rise that ends that write,
* D turns to 0xAA (written to word 1 in the next low phase). The write-data latches
* hold WBL from CLK rise to CLK fall, so WBL must not move until long after word 0's
* write wordline has fallen. Then port A reads word 0 and port B word 1
* (benches/patterns.py, writehold_schedule; pattern_check.py counts bit_errors).
* Prints wwl_off_ns (CLK rise to word 0's WWL below 0.3 V), wbl_hold_ns (from that
* to the first move of WBL0 or WBL1 by a tenth of VDD) and, from the post,
* bit_errors. Fails itself (no figure) where a written cell is within VDD/4 of
* mid-rail at the end (design review R2).
.param tclk_ns=20
.include benches/macro_tb.spice
.include benches/writehold_stim.spice

.save v(VDD) v(CLK) v(xdut.xarr.xr0.wwl) v(xdut.wbl0) v(xdut.wbl1)
+ v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7)
+ v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
.include benches/storage_saves.spice
.options method=gear klu
* Three cycles and half of a fourth (the last read is held until CLK falls).
.tran 0.1n {3.6*tclk_ns*1n} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata writehold_q.txt v(CLK) v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7) v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
let last = length(time) - 1
let vdd_end = v(VDD)[last]
let half = vdd_end/2
let lo = vdd_end*0.1
let hi = vdd_end*0.9
* The first CLK rise ends word 0's write; WBL0 (bit 0 of 0x55) falls and WBL1 rises
* only once the next low phase opens the write-data latches.
meas tran t_rise when v(CLK)=$&half rise=1 > /dev/null
meas tran t_off when v(xdut.xarr.xr0.wwl)=0.3 fall=1 > /dev/null
meas tran t_wbl0 when v(xdut.wbl0)=$&hi fall=1 > /dev/null
meas tran t_wbl1 when v(xdut.wbl1)=$&lo rise=1 > /dev/null
let t_move = t_wbl0
if t_wbl1 lt t_move
  let t_move = t_wbl1
end
* Every storage node found by its flat-row name (R9); words 0 and 1 away from
* mid-rail (R2). The post fails unless all 128 are found.
let split_min = vdd_end
let found = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach b 0 1 2 3 4 5 6 7
    let s = -1e9
    let s = v(xdut.xarr.xr{$r}.xb{$b}_s)[last]
    if s gt -1e8
      let found = found + 1
      if $r lt 2
        let split_min = min(split_min, abs(s - half))
      end
    end
  end
end
let split_min_mv = split_min*1000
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
