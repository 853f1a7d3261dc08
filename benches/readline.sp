tonlatch read-line bench

* Supply the bench
VDD VDD 0 {vdd}

* Hold the write port idle, WBL opposite the stored 1
VWWL WWL 0 0
VWBL WBL 0 0

* Hold every cell's WWLB high from one driver
XWB WWL WWLB VDD 0 tl_wwlb
CWWLB WWLB 0 {10f*sw_fox_cap}

* Raise the selected read wordline at 2.5 ns
VRWL RWLS 0 PULSE(0 {vdd} 2.45n 100p 100p 30n 60n)
RRWL RWLS RWL0 50

* Clock the output latch, closing at 20.05 ns
VCKL CKLS 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RCKL CKLS CKL 50
VCKLB CKLBS 0 PULSE({vdd} 0 10n 100p 100p 9.9n 20n)
RCKLB CKLBS CKLB 50

* Place 16 cells on RBLA, port B disabled
XB0  WWL WWLB WBL RWL0 0 RBLA 0 VDD 0 tl_bit
XB1  WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB2  WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB3  WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB4  WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB5  WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB6  WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB7  WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB8  WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB9  WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB10 WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB11 WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB12 WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB13 WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB14 WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit
XB15 WWL WWLB WBL 0    0 RBLA 0 VDD 0 tl_bit

* Estimate the read line's wire
CRBLA RBLA 0 {20f*sw_fox_cap}

* Receive with the keeper and clamp off
XRX RBLA VDD 0 OUT VDD 0 tl_rx
XLAT OUT CKL CKLB Q VDD 0 tl_olat

* Load Q as the pin and one inv_1
CQ Q 0 10f

* Force RBLA for the trip sweep only
RFORCE RBLA NFORCE 1e15
VFORCE NFORCE 0 0

* Preset cell 0 to 1, the rest to 0, the latch to a read of 0
.ic v(xb0.s)={vdd} v(xb0.f)={vdd} v(xb0.sb)=0 v(xb0.r)={vdd}
.ic v(xb1.s)=0 v(xb1.f)=0 v(xb1.sb)={vdd} v(xb1.r)=0
.ic v(xb2.s)=0 v(xb2.f)=0 v(xb2.sb)={vdd} v(xb2.r)=0
.ic v(xb3.s)=0 v(xb3.f)=0 v(xb3.sb)={vdd} v(xb3.r)=0
.ic v(xb4.s)=0 v(xb4.f)=0 v(xb4.sb)={vdd} v(xb4.r)=0
.ic v(xb5.s)=0 v(xb5.f)=0 v(xb5.sb)={vdd} v(xb5.r)=0
.ic v(xb6.s)=0 v(xb6.f)=0 v(xb6.sb)={vdd} v(xb6.r)=0
.ic v(xb7.s)=0 v(xb7.f)=0 v(xb7.sb)={vdd} v(xb7.r)=0
.ic v(xb8.s)=0 v(xb8.f)=0 v(xb8.sb)={vdd} v(xb8.r)=0
.ic v(xb9.s)=0 v(xb9.f)=0 v(xb9.sb)={vdd} v(xb9.r)=0
.ic v(xb10.s)=0 v(xb10.f)=0 v(xb10.sb)={vdd} v(xb10.r)=0
.ic v(xb11.s)=0 v(xb11.f)=0 v(xb11.sb)={vdd} v(xb11.r)=0
.ic v(xb12.s)=0 v(xb12.f)=0 v(xb12.sb)={vdd} v(xb12.r)=0
.ic v(xb13.s)=0 v(xb13.f)=0 v(xb13.sb)={vdd} v(xb13.r)=0
.ic v(xb14.s)=0 v(xb14.f)=0 v(xb14.sb)={vdd} v(xb14.r)=0
.ic v(xb15.s)=0 v(xb15.f)=0 v(xb15.sb)={vdd} v(xb15.r)=0
.ic v(xlat.x)=0 v(xlat.y)={vdd} v(rbla)=0

.control
set num_threads=1

* Free RBLA of an earlier sweep
alter rforce = 1e15

save v(vdd) v(rbla) v(out) v(q) v(xlat.x) v(xlat.y)
+ v(xb0.s) v(xb0.sb) v(xb0.f) v(xb1.s) v(xb1.sb) v(xb1.f) v(xb2.s) v(xb2.sb) v(xb2.f) v(xb3.s) v(xb3.sb) v(xb3.f)
+ v(xb4.s) v(xb4.sb) v(xb4.f) v(xb5.s) v(xb5.sb) v(xb5.f) v(xb6.s) v(xb6.sb) v(xb6.f) v(xb7.s) v(xb7.sb) v(xb7.f)
+ v(xb8.s) v(xb8.sb) v(xb8.f) v(xb9.s) v(xb9.sb) v(xb9.f) v(xb10.s) v(xb10.sb) v(xb10.f) v(xb11.s) v(xb11.sb) v(xb11.f)
+ v(xb12.s) v(xb12.sb) v(xb12.f) v(xb13.s) v(xb13.sb) v(xb13.f) v(xb14.s) v(xb14.sb) v(xb14.f) v(xb15.s) v(xb15.sb) v(xb15.f)

* Simulate one read cycle
tran 50p 21n

* Take the high where the latch closes
* Each value starts from a sentinel that a failed measure leaves, which voids the margin.
meas tran vsup find v(vdd) at=20.05n > /dev/null
let half = vsup / 2
let quarter = vsup / 4
let vhigh = 0
meas tran vhigh find v(rbla) at=20.05n > /dev/null

* Find the nodes' smallest distance from mid-rail
let split = vsup
foreach node xb0.s xb0.sb xb0.f xb1.s xb1.sb xb1.f xb2.s xb2.sb xb2.f xb3.s xb3.sb xb3.f xb4.s xb4.sb xb4.f xb5.s xb5.sb xb5.f xb6.s xb6.sb xb6.f xb7.s xb7.sb xb7.f xb8.s xb8.sb xb8.f xb9.s xb9.sb xb9.f xb10.s xb10.sb xb10.f xb11.s xb11.sb xb11.f xb12.s xb12.sb xb12.f xb13.s xb13.sb xb13.f xb14.s xb14.sb xb14.f xb15.s xb15.sb xb15.f
  let vn = half
  meas tran vn find v($node) at=20.05n > /dev/null
  let split = min(split, abs(vn - half))
end

* Check the latch 0.95 ns after it closed
foreach node xlat.x xlat.y
  let vn = half
  meas tran vn find v($node) at=21n > /dev/null
  let split = min(split, abs(vn - half))
end
let vq = half
meas tran vq find v(q) at=21n > /dev/null

* Print the split, the read and the high
let min_split_mv = 1000 * split
echo "min_split_mv = $&min_split_mv"
let read_q = vq gt half
echo "read_q = $&read_q"
let high_mv = 1000 * vhigh
echo "high_mv = $&high_mv"

* Carry the results into the sweeps' plots
set high_v = "$&vhigh"
let splitok = split ge quarter
set split_ok = "$&splitok"

* Sweep the same instances for the trip, coarse then fine
* Each DC point of the column costs about 20 iterations, so the sweeps are kept short.
alter rforce = 1
dc vforce 0.1 1.0 20m
let tripc = -1
meas dc tripc find v(rbla) when v(out)=v(rbla) cross=1 > /dev/null
if tripc lt 0
  echo "error: the coarse trip sweep found no crossing of OUT = RBL"
else
  let lo = tripc - 0.01
  let hi = tripc + 0.01
  set lo_v = "$&lo"
  set hi_v = "$&hi"
  dc vforce $lo_v $hi_v 1m
  let trip = -1
  meas dc trip find v(rbla) when v(out)=v(rbla) cross=1 > /dev/null
  if trip lt 0
    echo "error: the fine trip sweep found no crossing of OUT = RBL"
  else
    let trip_mv = 1000 * trip
    echo "trip_mv = $&trip_mv"
    if $split_ok = 0
      echo "error: a storage node is within VDD/4 of mid-rail; no margin is printed"
    else
      let margin_mv = 1000 * ($high_v - trip)
      echo "margin_mv = $&margin_mv"
    end
  end
end
.endc

.end
