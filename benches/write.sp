tonlatch write bench

* Place the word row: bit 0 under test, its own write decoder and WWLB driver
* The read decoders see address 0 on their inputs, so both read wordlines stay low.
XROW AA AB AC STB 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ WBL VDD VDD VDD VDD 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 tl_row

* Load WBL with the other 15 rows
XC1 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC2 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC3 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC4 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC5 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC6 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC7 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC8 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC9 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC10 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC11 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC12 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC13 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC14 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit
XC15 0 WWLBI WBL 0 0 0 0 VDD 0 tl_bit

* Estimate the wire of those rows
* The row brings its own wordlines and its share of WBL, so WBL gets 2 fF plus 1 fF
* a row for the other 15.
CWBL WBL 0 {17f*sw_fox_cap}

* Drive the idle rows' WWLB and the write line
XWI 0 WWLBI VDD 0 tl_wwlb
XWD DIN CKL CKLB WBL VDD 0 tl_wdrv

* Supply the bench
VDD VDD 0 {vdd}

* Drive the inputs through 50 ohm
VAA a0 0 {vdd}
RAA a0 AA 50
VAB b0 0 {vdd}
RAB b0 AB 50
VAC c0 0 {vdd}
RAC c0 AC 50
VDIN d0 0 PWL(0 {vdd} 4.2n {vdd} 4.3n 0)
RDIN d0 DIN 50
VCKL k0 0 PWL(0 {vdd} 3.2n {vdd} 3.3n 0 5.6n 0 5.7n {vdd} 9.2n {vdd} 9.3n 0)
RCKL k0 CKL 50
VCKLB kb0 0 PWL(0 0 3.2n 0 3.3n {vdd} 5.6n {vdd} 5.7n 0 9.2n 0 9.3n {vdd})
RCKLB kb0 CKLB 50

* Start the strobe 2.0 ns wide, trimmed below
VSTB s0 0 PWL(0 0 1n 0 1.1n {vdd} 3.1n {vdd} 3.2n 0 7n 0 7.1n {vdd} 9.1n {vdd} 9.2n 0)
RSTB s0 STB 50

* Preset every cell on S; the operating point sets SB and F
* The rest of the row stores the opposite of its column's rail, so it is written too.
.ic v(xrow.xb0_s)=0 v(xc1.s)=0 v(xc2.s)={vdd} v(xc3.s)=0 v(xc4.s)={vdd} v(xc5.s)=0
+ v(xc6.s)={vdd} v(xc7.s)=0 v(xc8.s)={vdd} v(xc9.s)=0 v(xc10.s)={vdd} v(xc11.s)=0
+ v(xc12.s)={vdd} v(xc13.s)=0 v(xc14.s)={vdd} v(xc15.s)=0 v(xrow.xb1_s)=0
+ v(xrow.xb2_s)=0 v(xrow.xb3_s)=0 v(xrow.xb4_s)=0 v(xrow.xb5_s)={vdd}
+ v(xrow.xb6_s)={vdd} v(xrow.xb7_s)={vdd}
.control
* Save the judged nodes
save v(xrow.wwl) v(xrow.wwlb) v(wbl) v(xrow.xb0_s) v(xrow.xb0_sb) v(xrow.xb0_f) v(xc1.s) v(xc1.sb) v(xc2.s)
save v(xc2.sb) v(xc3.s) v(xc3.sb) v(xc4.s) v(xc4.sb) v(xc5.s) v(xc5.sb) v(xc6.s)
save v(xc6.sb) v(xc7.s) v(xc7.sb) v(xc8.s) v(xc8.sb) v(xc9.s) v(xc9.sb) v(xc10.s)
save v(xc10.sb) v(xc11.s) v(xc11.sb) v(xc12.s) v(xc12.sb) v(xc13.s) v(xc13.sb) v(xc14.s)
save v(xc14.sb) v(xc15.s) v(xc15.sb) v(xrow.xb1_s) v(xrow.xb1_sb) v(xrow.xb2_s) v(xrow.xb2_sb) v(xrow.xb3_s)
save v(xrow.xb3_sb) v(xrow.xb4_s) v(xrow.xb4_sb) v(xrow.xb5_s) v(xrow.xb5_sb) v(xrow.xb6_s) v(xrow.xb6_sb) v(xrow.xb7_s)
save v(xrow.xb7_sb)

* Set the levels
let vd = @vdd[dc]
let vh = vd / 2
let vlo = vd / 4
let vhi = 3 * vd / 4

* Undo an earlier run's trim
alter @vstb[pwl] = [ 0 0 1n 0 1.1n $&vd 3.1n $&vd 3.2n 0 7n 0 7.1n $&vd 9.1n $&vd 9.2n 0 ]

* Measure WWL's width in a trim run
* A failed meas keeps its old value, so each starts from a sentinel and is checked.
tran 50p 10.5n
let tr1 = -1
let tf1 = -1
let tr2 = -1
let tf2 = -1
meas tran tr1 when v(xrow.wwl)=$&vh rise=1
meas tran tf1 when v(xrow.wwl)=$&vh fall=1
meas tran tr2 when v(xrow.wwl)=$&vh rise=2
meas tran tf2 when v(xrow.wwl)=$&vh fall=2
if tr1 lt 0 | tf1 lt 0 | tr2 lt 0 | tf2 lt 0
  echo "write: WWL made no two pulses in the trim run"
  quit 1
end

* Rerun with each strobe's end moved by its error
let e1 = 3.1n + (2n - (tf1 - tr1))
let e1b = e1 + 0.1n
let e2 = 9.1n + (2n - (tf2 - tr2))
let e2b = e2 + 0.1n
alter @vstb[pwl] = [ 0 0 1n 0 1.1n $&vd $&e1 $&vd $&e1b 0 7n 0 7.1n $&vd $&e2 $&vd $&e2b 0 ]
tran 50p 11.8n
let tr1 = -1
let tf1 = -1
let tr2 = -1
let tf2 = -1
meas tran tr1 when v(xrow.wwl)=$&vh rise=1
meas tran tf1 when v(xrow.wwl)=$&vh fall=1
meas tran tr2 when v(xrow.wwl)=$&vh rise=2
meas tran tf2 when v(xrow.wwl)=$&vh fall=2
if tr1 lt 0 | tf1 lt 0 | tr2 lt 0 | tf2 lt 0
  echo "write: WWL made no two pulses"
  quit 1
end

* Check the widths
let w1_ps = 1e12 * (tf1 - tr1)
let w2_ps = 1e12 * (tf2 - tr2)
echo "write: WWL pulses $&w1_ps ps and $&w2_ps ps wide at 50 %"
let ok = 1
let ok1 = 1
let ok0 = 1

* Fail a pulse over 2010 ps, which would ease the test, or under 1950 ps, a failed trim.
if w1_ps gt 2010 | w2_ps gt 2010 | w1_ps lt 1950 | w2_ps lt 1950
  echo "write: a WWL pulse is outside 1950 to 2010 ps"
  let ok = 0
end

* Judge each write 2 ns after WWL falls
let tj1 = tf1 + 2n
let tj2 = tf2 + 2n
if tj2 gt 11.7n
  echo "write: the second judge time falls after the run"
  quit 1
end
meas tran s_p1 find v(xrow.xb0_s) at=1n
meas tran sb_p1 find v(xrow.xb0_sb) at=1n
meas tran f_p1 find v(xrow.xb0_f) at=1n
meas tran s_j1 find v(xrow.xb0_s) at=$&tj1
meas tran sb_j1 find v(xrow.xb0_sb) at=$&tj1
meas tran f_j1 find v(xrow.xb0_f) at=$&tj1
meas tran s_p2 find v(xrow.xb0_s) at=7n
meas tran sb_p2 find v(xrow.xb0_sb) at=7n
meas tran f_p2 find v(xrow.xb0_f) at=7n
meas tran s_j2 find v(xrow.xb0_s) at=$&tj2
meas tran sb_j2 find v(xrow.xb0_sb) at=$&tj2
meas tran f_j2 find v(xrow.xb0_f) at=$&tj2

* Check each preset at its strobe and each write at its judge time
if s_p1 gt vlo | f_p1 gt vlo | sb_p1 lt vhi
  echo "write: preset 0 not held at strobe 1"
  let ok1 = 0
end
if s_j1 lt vhi | f_j1 lt vhi | sb_j1 gt vlo
  echo "write: write 1 over 0 failed"
  let ok1 = 0
end
if s_p2 lt vhi | f_p2 lt vhi | sb_p2 gt vlo
  echo "write: preset 1 not held at strobe 2"
  let ok0 = 0
end
if s_j2 gt vlo | f_j2 gt vlo | sb_j2 lt vhi
  echo "write: write 0 over 1 failed"
  let ok0 = 0
end

* Take the smaller written split
let split1 = s_j1 - sb_j1
let split2 = sb_j2 - s_j2
let split_mv = 1000 * split1
if split2 lt split1
  let split_mv = 1000 * split2
end

* Check the idle cells kept their presets
meas tran c_s find v(xc1.s) at=11.7n
meas tran c_sb find v(xc1.sb) at=11.7n
if c_s gt vlo | c_sb lt vhi
  echo "write: idle cell xc1 lost its 0"
  let ok = 0
end
meas tran c_s find v(xc2.s) at=11.7n
meas tran c_sb find v(xc2.sb) at=11.7n
if c_s lt vhi | c_sb gt vlo
  echo "write: idle cell xc2 lost its 1"
  let ok = 0
end
meas tran c_s find v(xc3.s) at=11.7n
meas tran c_sb find v(xc3.sb) at=11.7n
if c_s gt vlo | c_sb lt vhi
  echo "write: idle cell xc3 lost its 0"
  let ok = 0
end
meas tran c_s find v(xc4.s) at=11.7n
meas tran c_sb find v(xc4.sb) at=11.7n
if c_s lt vhi | c_sb gt vlo
  echo "write: idle cell xc4 lost its 1"
  let ok = 0
end
meas tran c_s find v(xc5.s) at=11.7n
meas tran c_sb find v(xc5.sb) at=11.7n
if c_s gt vlo | c_sb lt vhi
  echo "write: idle cell xc5 lost its 0"
  let ok = 0
end
meas tran c_s find v(xc6.s) at=11.7n
meas tran c_sb find v(xc6.sb) at=11.7n
if c_s lt vhi | c_sb gt vlo
  echo "write: idle cell xc6 lost its 1"
  let ok = 0
end
meas tran c_s find v(xc7.s) at=11.7n
meas tran c_sb find v(xc7.sb) at=11.7n
if c_s gt vlo | c_sb lt vhi
  echo "write: idle cell xc7 lost its 0"
  let ok = 0
end
meas tran c_s find v(xc8.s) at=11.7n
meas tran c_sb find v(xc8.sb) at=11.7n
if c_s lt vhi | c_sb gt vlo
  echo "write: idle cell xc8 lost its 1"
  let ok = 0
end
meas tran c_s find v(xc9.s) at=11.7n
meas tran c_sb find v(xc9.sb) at=11.7n
if c_s gt vlo | c_sb lt vhi
  echo "write: idle cell xc9 lost its 0"
  let ok = 0
end
meas tran c_s find v(xc10.s) at=11.7n
meas tran c_sb find v(xc10.sb) at=11.7n
if c_s lt vhi | c_sb gt vlo
  echo "write: idle cell xc10 lost its 1"
  let ok = 0
end
meas tran c_s find v(xc11.s) at=11.7n
meas tran c_sb find v(xc11.sb) at=11.7n
if c_s gt vlo | c_sb lt vhi
  echo "write: idle cell xc11 lost its 0"
  let ok = 0
end
meas tran c_s find v(xc12.s) at=11.7n
meas tran c_sb find v(xc12.sb) at=11.7n
if c_s lt vhi | c_sb gt vlo
  echo "write: idle cell xc12 lost its 1"
  let ok = 0
end
meas tran c_s find v(xc13.s) at=11.7n
meas tran c_sb find v(xc13.sb) at=11.7n
if c_s gt vlo | c_sb lt vhi
  echo "write: idle cell xc13 lost its 0"
  let ok = 0
end
meas tran c_s find v(xc14.s) at=11.7n
meas tran c_sb find v(xc14.sb) at=11.7n
if c_s lt vhi | c_sb gt vlo
  echo "write: idle cell xc14 lost its 1"
  let ok = 0
end
meas tran c_s find v(xc15.s) at=11.7n
meas tran c_sb find v(xc15.sb) at=11.7n
if c_s gt vlo | c_sb lt vhi
  echo "write: idle cell xc15 lost its 0"
  let ok = 0
end

* Check the rest of the row took its column's rail
meas tran c_s find v(xrow.xb1_s) at=11.7n
meas tran c_sb find v(xrow.xb1_sb) at=11.7n
if c_s lt vhi | c_sb gt vlo
  echo "write: row cell xb1 not written to 1"
  let ok = 0
end
meas tran c_s find v(xrow.xb2_s) at=11.7n
meas tran c_sb find v(xrow.xb2_sb) at=11.7n
if c_s lt vhi | c_sb gt vlo
  echo "write: row cell xb2 not written to 1"
  let ok = 0
end
meas tran c_s find v(xrow.xb3_s) at=11.7n
meas tran c_sb find v(xrow.xb3_sb) at=11.7n
if c_s lt vhi | c_sb gt vlo
  echo "write: row cell xb3 not written to 1"
  let ok = 0
end
meas tran c_s find v(xrow.xb4_s) at=11.7n
meas tran c_sb find v(xrow.xb4_sb) at=11.7n
if c_s lt vhi | c_sb gt vlo
  echo "write: row cell xb4 not written to 1"
  let ok = 0
end
meas tran c_s find v(xrow.xb5_s) at=11.7n
meas tran c_sb find v(xrow.xb5_sb) at=11.7n
if c_s gt vlo | c_sb lt vhi
  echo "write: row cell xb5 not written to 0"
  let ok = 0
end
meas tran c_s find v(xrow.xb6_s) at=11.7n
meas tran c_sb find v(xrow.xb6_sb) at=11.7n
if c_s gt vlo | c_sb lt vhi
  echo "write: row cell xb6 not written to 0"
  let ok = 0
end
meas tran c_s find v(xrow.xb7_s) at=11.7n
meas tran c_sb find v(xrow.xb7_sb) at=11.7n
if c_s gt vlo | c_sb lt vhi
  echo "write: row cell xb7 not written to 0"
  let ok = 0
end

* Time WWLB's fall after WWL's rise
let twb = -1
meas tran twb when v(xrow.wwlb)=$&vh fall=1 > /dev/null
if twb gt tr1
  let wwlb_ps = 1e12 * (twb - tr1)
  echo "wwlb_ps = $&wwlb_ps"
else
  echo "write: WWLB did not fall after WWL rose"
  let ok = 0
end

* Time the loop's settling in each direction that passed
* A write of 0 starts from the write of 1, so it is judged only where that held.
if ok eq 0
  let ok1 = 0
  let ok0 = 0
end
if ok1 eq 1
  let f_up = -1
  meas tran f_up when v(xrow.xb0_f)=$&vhi rise=1
  if f_up gt tr1
    let settle_1_ps = 1e12 * (f_up - tr1)
    echo "settle_1_ps = $&settle_1_ps"
  else
    echo "write: F did not rise after the first WWL"
    let ok1 = 0
  end
end
if ok1 eq 1 & ok0 eq 1
  let f_dn = -1
  meas tran f_dn when v(xrow.xb0_f)=$&vlo fall=1
  if f_dn gt tr2
    let settle_0_ps = 1e12 * (f_dn - tr2)
    echo "settle_0_ps = $&settle_0_ps"
  else
    echo "write: F did not fall after the second WWL"
    let ok0 = 0
  end
end
let ok = ok1 * ok0
if ok eq 1
  let settle_ps = settle_1_ps
  if settle_0_ps gt settle_1_ps
    let settle_ps = settle_0_ps
  end
  echo "write: F settled $&settle_1_ps ps (write 1) and $&settle_0_ps ps (write 0) after WWL rises"
  echo "settle_ps = $&settle_ps"
end

* Print the verdict and the split
echo "flipped = $&ok"
echo "split_mv = $&split_mv"
.endc
.end
