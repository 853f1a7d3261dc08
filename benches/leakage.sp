tonlatch cell leakage bench

* Place a stored 0 under a high WBL
* Every line of each cell has its own source, so each state's supply current is read
* alone.
VDD0 VDD0 0 {vdd}
VWWLB0 WWLB0 0 {vdd}
VWBL0 WBL0 0 {vdd}
XS0 0 WWLB0 WBL0 0 0 0 0 VDD0 0 tl_bit

* Place a stored 1 under a low WBL
VDD1 VDD1 0 {vdd}
VWWLB1 WWLB1 0 {vdd}
VWBL1 WBL1 0 0
XS1 0 WWLB1 WBL1 0 0 0 0 VDD1 0 tl_bit

* Start each latch in its state
.ic v(xs0.s)=0 v(xs0.sb)={vdd} v(xs0.f)=0
.ic v(xs1.s)={vdd} v(xs1.sb)=0 v(xs1.f)={vdd}

* Settle for 5 ns
* Take the currents from a transient, since an operating point can leave a latch
* metastable.
.save v(xs0.s) v(xs0.sb) v(xs0.f) v(xs1.s) v(xs1.sb) v(xs1.f)
.save i(VDD0) i(VWWLB0) i(VWBL0) i(VDD1) i(VWWLB1) i(VWBL1)
.options method=gear
.tran 10p 5n

.control
run
let last = length(time) - 1
let vd = @vdd0[dc]
let half = vd/2

* Check that each latch holds its state
let ok = 1
foreach s 0 1
  foreach n s sb f
    let v_end = v(xs{$s}.{$n})[last]
    if abs(v_end - half) lt vd/4
      echo "leakage: xs{$s}.{$n} sits at $&v_end V, within VDD/4 of mid-rail"
      let ok = 0
    end
  end
end
if v(xs0.s)[last] gt half
  echo "leakage: the stored 0 has flipped"
  let ok = 0
end
if v(xs1.s)[last] lt half
  echo "leakage: the stored 1 has flipped"
  let ok = 0
end

* Draw each cell's current from its high sources
let cell0 = -(i(VDD0) + i(VWWLB0) + i(VWBL0))
let cell1 = -(i(VDD1) + i(VWWLB1))

* Check that the current has settled
* The last nanosecond must agree with the one before within 1 %.
meas tran c0_early avg cell0 from=3n to=4n > /dev/null
meas tran c0_late avg cell0 from=4n to=5n > /dev/null
meas tran c1_early avg cell1 from=3n to=4n > /dev/null
meas tran c1_late avg cell1 from=4n to=5n > /dev/null
if abs(c0_late - c0_early) gt 0.01*abs(c0_late)
  echo "leakage: the stored 0's current has not settled"
  let ok = 0
end
if abs(c1_late - c1_early) gt 0.01*abs(c1_late)
  echo "leakage: the stored 1's current has not settled"
  let ok = 0
end

* Print each device's leakage
* A device's leakage is its junction, impact and GIDL currents, plus its channel
* current when it is off; an on device only carries what the others leak. The kit's
* device reports vgs and vds signed for its type, against whichever terminal is
* its source. The name goes in a variable, and into plain vectors before an if,
* because under ngbehavior=hsa ngspice keeps the braces of @m.xs{$s}... literally.
if ok
  foreach s 0 1
    let total = 0
    foreach d xmn1a xmn1b xmnw xmra xmrb
      set device = "@m.xs{$s}.{$d}.msky130_fd_pr__nfet_01v8_lvt"
      let leak = abs({$device}[ibd]) + abs({$device}[ibs]) + abs({$device}[isub]) + abs({$device}[igidl]) + abs({$device}[igisl])
      let vgs = {$device}[vgs]
      let vgd = vgs - {$device}[vds]
      if max(vgs, vgd) lt half
        let leak = leak + abs({$device}[id])
      end
      let leak_na = leak*1e9
      let total = total + leak
      echo "s{$s}_{$d}_na = $&leak_na"
    end
    foreach d xmn2 xmnf xmn3
      set device = "@m.xs{$s}.{$d}.msky130_fd_pr__nfet_01v8"
      let leak = abs({$device}[ibd]) + abs({$device}[ibs]) + abs({$device}[isub]) + abs({$device}[igidl]) + abs({$device}[igisl])
      let vgs = {$device}[vgs]
      let vgd = vgs - {$device}[vds]
      if max(vgs, vgd) lt half
        let leak = leak + abs({$device}[id])
      end
      let leak_na = leak*1e9
      let total = total + leak
      echo "s{$s}_{$d}_na = $&leak_na"
    end
    foreach d xmp1 xmp2 xmpf xmp3
      set device = "@m.xs{$s}.{$d}.msky130_fd_pr__pfet_01v8_hvt"
      let leak = abs({$device}[ibd]) + abs({$device}[ibs]) + abs({$device}[isub]) + abs({$device}[igidl]) + abs({$device}[igisl])
      let vgs = {$device}[vgs]
      let vgd = vgs - {$device}[vds]
      if max(vgs, vgd) lt half
        let leak = leak + abs({$device}[id])
      end
      let leak_na = leak*1e9
      let total = total + leak
      echo "s{$s}_{$d}_na = $&leak_na"
    end
    let total_na = total*1e9
    echo "s{$s}_sum_na = $&total_na"
  end
  let cell0_na = c0_late*1e9
  let cell1_na = c1_late*1e9
  echo "s0_cell_na = $&cell0_na"
  echo "s1_cell_na = $&cell1_na"
end
.endc
.end
