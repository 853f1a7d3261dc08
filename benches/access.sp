tonlatch read access bench
.param tclk_ns=20
.param tc={tclk_ns*1n}
.include benches/macro_tb.spice

* Drive the clock
VSCLK SCLK 0 PULSE({vdd} 0 {0.5*tc-50p} 100p 100p {0.5*tc-100p} {tc})
RSCLK SCLK CLK 50

* Write in cycles 0 to 3 only
VSWE SWE 0 PWL(0 {vdd} {4*tc+1n} {vdd} {4*tc+1.1n} 0)
RSWE SWE WE 50

* Enable both read ports
VSRE SRE 0 {vdd}
RSREA SRE REA 50
RSREB SRE REB 50

* Write words 5, 10, 4 and 13
VSWA0 SWA0 0 PWL(0 {vdd} {1*tc+1n} {vdd} {1*tc+1.1n} 0 {3*tc+1n} 0 {3*tc+1.1n} {vdd})
RSWA0 SWA0 WA0 50
VSWA1 SWA1 0 PWL(0 0 {1*tc+1n} 0 {1*tc+1.1n} {vdd} {2*tc+1n} {vdd} {2*tc+1.1n} 0)
RSWA1 SWA1 WA1 50
VSWA2 SWA2 0 PWL(0 {vdd} {1*tc+1n} {vdd} {1*tc+1.1n} 0 {2*tc+1n} 0 {2*tc+1.1n} {vdd})
RSWA2 SWA2 WA2 50
VSWA3 SWA3 0 PWL(0 0 {1*tc+1n} 0 {1*tc+1.1n} {vdd} {2*tc+1n} {vdd} {2*tc+1.1n} 0
+ {3*tc+1n} 0 {3*tc+1.1n} {vdd})
RSWA3 SWA3 WA3 50

* Write 0x55, then 0xAA
VSDE SDE 0 PWL(0 {vdd} {1*tc+1n} {vdd} {1*tc+1.1n} 0)
VSDO SDO 0 PWL(0 0 {1*tc+1n} 0 {1*tc+1.1n} {vdd})
RSD0 SDE D0 50
RSD1 SDO D1 50
RSD2 SDE D2 50
RSD3 SDO D3 50
RSD4 SDE D4 50
RSD5 SDO D5 50
RSD6 SDE D6 50
RSD7 SDO D7 50

* Read words 5, 10, 5, 4, 5, 13 and 5 through port A
VSRAA0 SRAA0 0 PWL(0 {vdd} {4*tc+1n} {vdd} {4*tc+1.1n} 0 {5*tc+1n} 0 {5*tc+1.1n} {vdd}
+ {6*tc+1n} {vdd} {6*tc+1.1n} 0 {7*tc+1n} 0 {7*tc+1.1n} {vdd})
RSRAA0 SRAA0 RAA0 50
VSRAA1 SRAA1 0 PWL(0 0 {4*tc+1n} 0 {4*tc+1.1n} {vdd} {5*tc+1n} {vdd} {5*tc+1.1n} 0)
RSRAA1 SRAA1 RAA1 50
VSRAA2 SRAA2 0 PWL(0 {vdd} {4*tc+1n} {vdd} {4*tc+1.1n} 0 {5*tc+1n} 0 {5*tc+1.1n} {vdd})
RSRAA2 SRAA2 RAA2 50
VSRAA3 SRAA3 0 PWL(0 0 {4*tc+1n} 0 {4*tc+1.1n} {vdd} {5*tc+1n} {vdd} {5*tc+1.1n} 0
+ {8*tc+1n} 0 {8*tc+1.1n} {vdd} {9*tc+1n} {vdd} {9*tc+1.1n} 0)
RSRAA3 SRAA3 RAA3 50

* Read words 5, 10, 5, 13, 5, 4 and 5 through port B
VSRAB0 SRAB0 0 PWL(0 {vdd} {4*tc+1n} {vdd} {4*tc+1.1n} 0 {5*tc+1n} 0 {5*tc+1.1n} {vdd}
+ {8*tc+1n} {vdd} {8*tc+1.1n} 0 {9*tc+1n} 0 {9*tc+1.1n} {vdd})
RSRAB0 SRAB0 RAB0 50
VSRAB1 SRAB1 0 PWL(0 0 {4*tc+1n} 0 {4*tc+1.1n} {vdd} {5*tc+1n} {vdd} {5*tc+1.1n} 0)
RSRAB1 SRAB1 RAB1 50
VSRAB2 SRAB2 0 PWL(0 {vdd} {4*tc+1n} {vdd} {4*tc+1.1n} 0 {5*tc+1n} 0 {5*tc+1.1n} {vdd})
RSRAB2 SRAB2 RAB2 50
VSRAB3 SRAB3 0 PWL(0 0 {4*tc+1n} 0 {4*tc+1.1n} {vdd} {5*tc+1n} {vdd} {5*tc+1.1n} 0
+ {6*tc+1n} 0 {6*tc+1.1n} {vdd} {7*tc+1n} {vdd} {7*tc+1.1n} 0)
RSRAB3 SRAB3 RAB3 50

* Hold a receiver copy at its trip
* Its input is tied to its output, so it sits at OUT = RBL. A ramp is no substitute,
* since the receiver settles in hundreds of ns near its trip. Its own supply keeps its
* standing current out of the macro's.
VDDT VDDT 0 {vdd}
XRXT TRIPN VDDT 0 TRIPN VDDT 0 tl_rx

* Save the address, line and output nodes
.save v(VDD) v(CLK) v(TRIPN)
+ v(RAA0) v(RAA1) v(RAA2) v(RAA3) v(RAB0) v(RAB1) v(RAB2) v(RAB3)
+ v(xdut.at0) v(xdut.at1) v(xdut.at2) v(xdut.at3) v(xdut.ac0) v(xdut.ac1) v(xdut.ac2) v(xdut.ac3)
+ v(xdut.bt0) v(xdut.bt1) v(xdut.bt2) v(xdut.bt3) v(xdut.bc0) v(xdut.bc1) v(xdut.bc2) v(xdut.bc3)
+ v(xdut.rbla0) v(xdut.rbla1) v(xdut.rbla2) v(xdut.rbla3)
+ v(xdut.rbla4) v(xdut.rbla5) v(xdut.rbla6) v(xdut.rbla7)
+ v(xdut.rblb0) v(xdut.rblb1) v(xdut.rblb2) v(xdut.rblb3)
+ v(xdut.rblb4) v(xdut.rblb5) v(xdut.rblb6) v(xdut.rblb7)
+ v(xdut.xc0.oa) v(xdut.xc1.oa) v(xdut.xc2.oa) v(xdut.xc3.oa)
+ v(xdut.xc4.oa) v(xdut.xc5.oa) v(xdut.xc6.oa) v(xdut.xc7.oa)
+ v(xdut.xc0.ob) v(xdut.xc1.ob) v(xdut.xc2.ob) v(xdut.xc3.ob)
+ v(xdut.xc4.ob) v(xdut.xc5.ob) v(xdut.xc6.ob) v(xdut.xc7.ob)
+ v(xdut.xarr.xr5.rwla) v(xdut.xarr.xr10.rwla) v(xdut.xarr.xr4.rwla) v(xdut.xarr.xr13.rwla)
+ v(xdut.xarr.xr5.rwlb) v(xdut.xarr.xr10.rwlb) v(xdut.xarr.xr4.rwlb) v(xdut.xarr.xr13.rwlb)
+ v(xdut.xarr.xr5.xda_n) v(xdut.xarr.xr10.xda_n) v(xdut.xarr.xr4.xda_n) v(xdut.xarr.xr13.xda_n)
+ v(xdut.xarr.xr5.xdb_n) v(xdut.xarr.xr10.xdb_n) v(xdut.xarr.xr4.xdb_n) v(xdut.xarr.xr13.xdb_n)
.include benches/storage_saves.spice

* Simulate 10 cycles
* Use Gear, because trapezoidal integration rang at the clock edges.
.options method=gear klu
.tran 0.1n {10*tc} 0 0.5n

.control
run
let last = length(time) - 1
let vsup = v(vdd)[last]
let half = vsup / 2

* Measure the cycle from CLK's first rise
let tcyc = -1
meas tran tcyc when v(clk)=$&half rise=1 > /dev/null
if tcyc le 0
  echo "error: no CLK rise found"
  quit 1
end
let quarter = vsup / 4
let nbad = 0
let nedge = 0

* Find every storage node
.include benches/storage_nodes.spice
let found = 0
foreach node $storage_nodes
  let s = -1e9
  let s = v($node)[last]
  if s gt -1e8
    let found = found + 1
  end
end
echo "storage nodes found: $&found of 128"
if found lt 128
  echo "error: storage nodes missing from the netlist"
  let nbad = nbad + 1
end

* Read the receiver copy's trip
let trip = v(tripn)[last]
let trip0 = v(tripn)[0]
if (trip lt 0.1 * vsup) or (trip gt 0.9 * vsup) or (abs(trip - trip0) gt 1e-3)
  echo "error: the receiver copy is not at a steady trip point"
  let nbad = nbad + 1
  let trip = half
end
let trip_mv = 1000 * trip
echo "trip_mv = $&trip_mv"

* Copy the probed nodes to names that the loops can build
.include benches/access_probes.spice

* Measure every bit of every address change
let worst = 0
set worst_case = "none"
foreach p a b
  foreach k 4 5 6 7 8 9
    * Set the window, to 1.5 ns before the next change
    let t0 = $k * tcyc + 1e-9
    let tb = t0 - 0.2e-9
    let ta = t0 + tcyc - 1.5e-9
    * Find the old and new word, the first pin and the last line
    let wold = 0
    let wnew = 0
    let tpin = 1
    let tline = 0
    foreach i 0 1 2 3
      let vo = -1
      let vn = -1
      meas tran vo find v(ra{$p}{$i}) at=$&tb > /dev/null
      meas tran vn find v(ra{$p}{$i}) at=$&ta > /dev/null
      if (vo lt -0.5) or (vn lt -0.5)
        echo "error: port $p cycle $k pin $i not sampled"
        let nbad = nbad + 1
      end
      let bo = vo gt half
      let bn = vn gt half
      let wold = wold + bo * 2^$i
      let wnew = wnew + bn * 2^$i
      if bo ne bn
        let tp = -1
        meas tran tp when v(ra{$p}{$i})=$&half cross=1 from=$&tb to=$&ta > /dev/null
        if tp le 0
          echo "error: port $p cycle $k pin $i crossing not found"
          let nbad = nbad + 1
        end
        let tpin = min(tpin, tp)
        * Time the rise of the bit's new line
        if bn
          set ln = address_{$p}t{$i}
        else
          set ln = address_{$p}c{$i}
        end
        let tl = -1
        meas tran tl when $ln=$&half rise=last from=$&tb to=$&ta > /dev/null
        if tl le 0
          echo "error: port $p cycle $k line $ln did not rise"
          let nbad = nbad + 1
        end
        let tline = max(tline, tl)
      end
    end
    set wo = "$&wold"
    set wn = "$&wnew"
    if wold eq wnew
      echo "error: port $p cycle $k: the address did not change"
      let nbad = nbad + 1
    end
    * Time the new word's NAND4 and wordline
    let tnand = -1
    meas tran tnand when nand_{$p}{$wn}=$&half fall=last from=$&tb to=$&ta > /dev/null
    let trwl = -1
    meas tran trwl when wordline_{$p}{$wn}=$&half rise=last from=$&tb to=$&ta > /dev/null
    if (tnand le 0) or (trwl le 0)
      echo "error: port $p cycle $k word $wn: the wordline did not rise"
      let nbad = nbad + 1
    end
    foreach j 0 1 2 3 4 5 6 7
      * Check the old and new stored bits
      let so = half
      let sn = half
      meas tran so find stored_{$wo}_{$j} at=$&tb > /dev/null
      meas tran sn find stored_{$wn}_{$j} at=$&ta > /dev/null
      if (abs(so - half) lt quarter) or (abs(sn - half) lt quarter)
        echo "error: port $p cycle $k bit $j: a storage node is within VDD/4 of mid-rail"
        let nbad = nbad + 1
      end
      if (so gt half) eq (sn gt half)
        echo "error: port $p cycle $k bit $j: not a read after the opposite"
        let nbad = nbad + 1
      end
      * Set the edge directions, OUT = !S
      if sn gt half
        set odir = fall
        set rdir = rise
        set what = "read 1 after 0"
      else
        set odir = rise
        set rdir = fall
        set what = "read 0 after 1"
      end
      * Check OUT holds the old, then the new value
      let ob = -1
      let oa = -1
      meas tran ob find out_{$p}{$j} at=$&tb > /dev/null
      meas tran oa find out_{$p}{$j} at=$&ta > /dev/null
      if (ob lt -0.5) or (oa lt -0.5)
        echo "error: port $p cycle $k bit $j: OUT not sampled"
        let nbad = nbad + 1
      end
      if ((ob gt half) ne (so lt half)) or ((oa gt half) ne (sn lt half))
        echo "error: port $p cycle $k bit $j: OUT does not hold the old read before the change or the new read after it"
        let nbad = nbad + 1
      end
      * Time OUT and the read line at their last crossings
      let tout = -1
      let tout1 = -1
      let trbl = -1
      meas tran tout when out_{$p}{$j}=$&half $odir=last from=$&tb to=$&ta > /dev/null
      meas tran tout1 when out_{$p}{$j}=$&half $odir=1 from=$&tb to=$&ta > /dev/null
      meas tran trbl when readline_{$p}{$j}=$&trip $rdir=last from=$&tb to=$&ta > /dev/null
      if (tout le 0) or (tout1 le 0) or (trbl le 0)
        echo "error: port $p cycle $k bit $j: OUT or the read line did not cross"
        let nbad = nbad + 1
      end
      if tout1 lt tout
        echo "note: port $p cycle $k bit $j: OUT crossed more than once (a glitch); the last crossing is used"
      end
      let acc = 1e9 * (tout - tpin)
      let nedge = nedge + 1
      let a_line = 1e9 * (tline - tpin)
      let a_nand = 1e9 * (tnand - tpin)
      let a_rwl = 1e9 * (trwl - tpin)
      let a_rbl = 1e9 * (trbl - tpin)
      echo "edge port $p cycle $k word $wo to $wn bit $j $what: line $&a_line nand $&a_nand rwl $&a_rwl rbl $&a_rbl out $&acc ns"
      if acc gt worst
        let worst = acc
        let w_line = a_line
        let w_nand = a_nand
        let w_rwl = a_rwl
        let w_rbl = a_rbl
        set worst_case = "port $p cycle $k word $wo to $wn bit $j $what"
      end
    end
  end
end

* Print the worst edge, unless a check failed
echo "edges measured: $&nedge; worst: $worst_case"
if nedge ne 96
  echo "error: $&nedge edges measured, 96 expected"
  let nbad = nbad + 1
end
if nbad gt 0
  echo "error: $&nbad checks failed; read_access_ns is not printed"
  quit 1
end
echo "acc_line_ns = $&w_line"
echo "acc_nand_ns = $&w_nand"
echo "acc_rwl_ns = $&w_rwl"
echo "acc_rbl_ns = $&w_rbl"
echo "read_access_ns = $&worst"
.endc
.end
