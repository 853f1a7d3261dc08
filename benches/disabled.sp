tonlatch disabled-port case (design review R3): port A off while port B toggles
* The whole macro writes 0xFF to word 0 and 0x00 to word 1; then, with REA = 0, port B
* reads words 0, 1, 0, 1 so that every read line of port B toggles each cycle
* (benches/patterns.py, disabled_schedule). A disabled port clamps its read lines low:
* QA must read 0 throughout and QB the words it reads (pattern_check.py counts
* bit_errors over both ports). Prints rbla_max_mv, the highest any read line of the
* disabled port A rises while port B works (cycles 2 to 6). Fails itself (no figure)
* where a written cell is within VDD/4 of mid-rail at the end (design review R2).
.param tclk_ns=20
.include benches/macro_tb.spice
.include benches/disabled_stim.spice

.save v(VDD) v(CLK)
+ v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7)
+ v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
+ v(xdut.rbla0) v(xdut.rbla1) v(xdut.rbla2) v(xdut.rbla3)
+ v(xdut.rbla4) v(xdut.rbla5) v(xdut.rbla6) v(xdut.rbla7)
.include benches/storage_saves.spice
.options method=gear klu
* Six cycles of inputs, and the seventh clock's high half.
.tran 0.1n {6.6*tclk_ns*1n} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata disabled_q.txt v(CLK) v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7) v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
let last = length(time) - 1
let vdd_end = v(VDD)[last]
let half = vdd_end/2
* From the CLK rise that starts cycle 2 (port B's first read) to the end.
meas tran t_from when v(CLK)=$&half rise=2 > /dev/null
let tend = time[last]
let rbla_max = 0
foreach b 0 1 2 3 4 5 6 7
  meas tran rmax max v(xdut.rbla{$b}) from=$&t_from to=$&tend > /dev/null
  if rmax gt rbla_max
    let rbla_max = rmax
  end
  unlet rmax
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
echo "$&split_min_mv $&vdd_end $&found" > disabled_split.txt
let rbla_max_mv = rbla_max*1000
echo "rbla_max_mv = $&rbla_max_mv"
.endc
.end
