tonlatch hold bench

* Place one idle cell
XC WWL WWLB WBL RWLA RWLB RBLA RBLB VDD 0 tl_bit
VDD VDD 0 {vdd}
VWWL WWL 0 0

* Drive WWLB as the row does
* 16 fF stands for the other seven cells' gates and the row wire.
XWB WWL WWLB VDD 0 tl_wwlb
CWWLB WWLB 0 16f

* Hold the lines idle
VWBL WBL 0 {vdd}
VRWA RWLA 0 0
VRWB RWLB 0 0
VRBA RBLA 0 0
VRBB RBLB 0 0

* Force S and SB through switchable resistors
* Every curve then comes from the one instance and shares its mismatch draw. alter sets
* 1 ohm to force a node and 1e15 ohm to leave it free (1.5 fA at most).
RFS xc.s fs 1e15
VFS fs 0 0
RFB xc.sb fb 1e15
VFB fb 0 0

* Start from a stored 0 under a high WBL
.ic v(xc.s)=0 v(xc.sb)={vdd} v(xc.f)=0
.control
save v(xc.s) v(xc.sb) v(xc.f) v(fs) v(fb)

* Set the levels
let vd = @vdd[dc]
let r2 = sqrt(2)

* Undo an earlier run's forcing
alter rfs = 1e15
alter rfb = 1e15
alter vwbl dc = $&vd

* Settle the stored 0 for 1 s
* Leakage of pA into a few fF moves S by 1 V in ms, hence the long run.
tran 1m 1
meas tran s_mid find v(xc.s) at=0.5
meas tran s_end find v(xc.s) at=1
meas tran sb_end find v(xc.sb) at=1
meas tran f_end find v(xc.f) at=1

* Sweep S and read SB (curve A)
alter rfs = 1
dc vfs 0 $&vd 2m
alter rfs = 1e15

* Sweep SB and read S, WBL high then low (curve B)
alter rfb = 1
dc vfb $&vd 0 -2m
alter vwbl dc = 0
dc vfb $&vd 0 -2m
alter rfb = 1e15

* Rotate each curve by 45 degrees
* The largest square's side is then the v-distance between the curves over sqrt(2).
setplot dc1
let ua = (v(fs) - v(xc.sb)) / r2
let va = (v(fs) + v(xc.sb)) / r2
setscale ua
setplot dc2
let ub = (v(xc.s) - v(fb)) / r2
let vb = (v(xc.s) + v(fb)) / r2
setscale ub
setplot dc3
let ub = (v(xc.s) - v(fb)) / r2
let vb = (v(xc.s) + v(fb)) / r2
setscale ub
setplot new

* Interpolate onto a shared 1 mV grid of u
let nlast = length(dc1.ua) - 1
let ulo = dc1.ua[0]
if dc2.ub[0] gt ulo
  let ulo = dc2.ub[0]
end
if dc3.ub[0] gt ulo
  let ulo = dc3.ub[0]
end
let uhi = dc1.ua[nlast]
if dc2.ub[nlast] lt uhi
  let uhi = dc2.ub[nlast]
end
if dc3.ub[nlast] lt uhi
  let uhi = dc3.ub[nlast]
end
let ng = floor((uhi - ulo) / 1m)
let ug = ulo + vector(ng) * 1m
setscale ug

* Take the largest square in each lobe
let da1 = interpolate(dc1.va) - interpolate(dc2.vb)
let da0 = interpolate(dc1.va) - interpolate(dc3.vb)
let lobe0_mv = 1000 * vecmax(da1) / r2
let lobe1_mv = -1000 * vecmin(da0) / r2
let hnm_mv = lobe0_mv
if lobe1_mv lt hnm_mv
  let hnm_mv = lobe1_mv
end

* Check the settled nodes beyond VDD/4 of mid-rail
let s_mid = tran1.s_mid
let s_end = tran1.s_end
let sb_end = tran1.sb_end
let f_end = tran1.f_end
let s_low_mv = 1000 * s_end
let split_mv = 1000 * (sb_end - s_end)
if f_end gt s_end
  let split_mv = 1000 * (sb_end - f_end)
end
let bad = 0
if abs(s_end - s_mid) gt 1m
  echo "hold: S not settled: $&s_mid V at 0.5 s, $&s_end V at 1 s"
  let bad = 1
end
if s_end gt vd/4
  let bad = 1
end
if f_end gt vd/4
  let bad = 1
end
if sb_end lt 3*vd/4
  let bad = 1
end

* Print the figures, unless a check failed
echo "hold: lobe storing 0 (WBL high) $&lobe0_mv mV, lobe storing 1 (WBL low) $&lobe1_mv mV"
if bad eq 0
  echo "hnm_mv = $&hnm_mv"
  echo "s_low_mv = $&s_low_mv"
  echo "split_mv = $&split_mv"
else
  echo "hold: a storage node within VDD/4 of mid-rail or not settled; no figure"
end
.endc
.end
