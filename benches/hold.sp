tonlatch hold bench: tl_bit butterfly with the write line opposite the stored value
* Hold noise margin of one cell by its butterfly: half-curve A is SB against S with S
* forced, half-curve B is S against SB with SB forced; the margin is the side of the
* largest square in the smaller lobe. One sample is one cell: every curve comes from the
* one instance XC, so all share its mismatch draw (alter changes no device of XC).
* The storage nodes are forced through RFS (on xc.s) and RFB (on xc.sb), whose values
* are switched by alter: 1 ohm forces the node, 1e15 ohm leaves it free (1.5 fA at most).
* Idle cell: WWL low (WWLB high from tl_wwlb), read word lines low, read lines clamped
* low as by a disabled port; WBL high for the lobe that stores S = 0 and low for the
* lobe that stores S = 1.
* Prints hnm_mv, s_low_mv (S's settled low, storing 0 with WBL high, from a transient)
* and split_mv (SB minus the higher of S and F there); none where a storage node sits
* within VDD/4 of mid-rail or S has not settled (design review R2).
XC WWL WWLB WBL RWLA RWLB RBLA RBLB VDD 0 tl_bit
VDD VDD 0 {vdd}
VWWL WWL 0 0
* Row WWLB driver; its bench load stands for the seven other cells' gates (about 6 fF)
* and the row wire (10 fF).
XWB WWL WWLB VDD 0 tl_wwlb
CWWLB WWLB 0 16f
VWBL WBL 0 {vdd}
VRWA RWLA 0 0
VRWB RWLB 0 0
VRBA RBLA 0 0
VRBB RBLB 0 0
RFS xc.s fs 1e15
VFS fs 0 0
RFB xc.sb fb 1e15
VFB fb 0 0
* Known start for the settle (design review R2): a stored 0, WBL high (the R5 case).
.ic v(xc.s)=0 v(xc.sb)={vdd} v(xc.f)=0
.control
save v(xc.s) v(xc.sb) v(xc.f) v(fs) v(fb)
let vd = @vdd[dc]
let r2 = sqrt(2)
* 1. S's settled low, storing 0 with WBL high: a free-running transient from the preset,
* 1 s long (leakage of pA into a few fF moves S by 1 V in ms), S read at 0.5 s and at
* 1 s must agree within 1 mV (settled).
tran 1m 1
meas tran s_mid find v(xc.s) at=0.5
meas tran s_end find v(xc.s) at=1
meas tran sb_end find v(xc.sb) at=1
meas tran f_end find v(xc.f) at=1
* 2. Half-curve A: S forced, SB read (WBL has no path to SB while S is forced).
alter rfs = 1
dc vfs 0 $&vd 2m
alter rfs = 1e15
* 3. Half-curve B, SB forced, S read: with WBL high for the lobe that stores S = 0,
* and with WBL low for the lobe that stores S = 1 (the write line opposite in each).
alter rfb = 1
dc vfb $&vd 0 -2m
alter vwbl dc = 0
dc vfb $&vd 0 -2m
alter rfb = 1e15
* 4. Largest square in each lobe (Seevinck): rotate by 45 degrees, u = (x - y)/sqrt(2),
* v = (x + y)/sqrt(2), with x = S and y = SB. A falling curve is a single-valued v(u) of
* slope within +-1, and a square between two falling curves has its diagonal along v,
* so its side is the v-distance between the curves at one u, over sqrt(2). In the lobe
* storing S = 0, curve A lies above curve B (vA - vB > 0); in the lobe storing S = 1,
* below. Each curve is interpolated (linearly) onto one grid of u in 1 mV steps.
* The runs, in order: tran1 (settle), dc1 (curve A), dc2 (B, WBL high), dc3 (B, WBL low).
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
* u rises along every curve (B is swept from SB = vdd down to 0); the grid spans the
* u-range that all three share.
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
let da1 = interpolate(dc1.va) - interpolate(dc2.vb)
let da0 = interpolate(dc1.va) - interpolate(dc3.vb)
let lobe0_mv = 1000 * vecmax(da1) / r2
let lobe1_mv = -1000 * vecmin(da0) / r2
let hnm_mv = lobe0_mv
if lobe1_mv lt hnm_mv
  let hnm_mv = lobe1_mv
end
* The settle's figures and its check (design review R2): S and F beyond VDD/4 below
* mid-rail, SB beyond VDD/4 above, and S settled.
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
