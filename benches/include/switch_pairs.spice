* ==============================================================================
* switch_pairs.spice  Leaf switch pairs on their arrays, and on-resistance
* ==============================================================================

* Expects sample_switch and cdac, and switch_timing.spice before this file.

* ------------------------------------------------------------------------------
* Pair H, input held through each hold
* ------------------------------------------------------------------------------

rhp   src_hp  in_hp   1k
rhn   src_hn  in_hn   1k
rhpx  src_hn  inx_hp  1k
rhnx  src_hp  inx_hn  1k
xhp   in_hp  inx_hp  top_hp  trk  vdda  0  sample_switch
xhn   in_hn  inx_hn  top_hn  trk  vdda  0  sample_switch
xdhp  top_hp  upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0  upn8 upn7  vref  vddd  0  cdac
xdhn  top_hn  upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0  upp8 upp7  vref  vddd  0  cdac

* ------------------------------------------------------------------------------
* Pair X, next channel at the other end of the range during each hold
* ------------------------------------------------------------------------------

rxp   src_xp  in_xp   1k
rxn   src_xn  in_xn   1k
rxpx  src_xn  inx_xp  1k
rxnx  src_xp  inx_xn  1k
xxp   in_xp  inx_xp  top_xp  trk  vdda  0  sample_switch
xxn   in_xn  inx_xn  top_xn  trk  vdda  0  sample_switch
xdxp  top_xp  upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0  upn8 upn7  vref  vddd  0  cdac
xdxn  top_xn  upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0  upp8 upp7  vref  vddd  0  cdac

* ------------------------------------------------------------------------------
* On-resistance, 20 uA step at seven input levels
* ------------------------------------------------------------------------------

vr0   src_r0   0  0.15
vrx0  srcx_r0  0  1.05
rr0   src_r0   in_r0   1k
rrx0  srcx_r0  inx_r0  1k
xr0   in_r0  inx_r0  top_r0  trk  vdda  0  sample_switch
ir0   top_r0  0  pwl(0 0 1300n 0 1301n 20u 1516n 20u 1517n 0)
vr1   src_r1   0  0.30
vrx1  srcx_r1  0  0.90
rr1   src_r1   in_r1   1k
rrx1  srcx_r1  inx_r1  1k
xr1   in_r1  inx_r1  top_r1  trk  vdda  0  sample_switch
ir1   top_r1  0  pwl(0 0 1300n 0 1301n 20u 1516n 20u 1517n 0)
vr2   src_r2   0  0.45
vrx2  srcx_r2  0  0.75
rr2   src_r2   in_r2   1k
rrx2  srcx_r2  inx_r2  1k
xr2   in_r2  inx_r2  top_r2  trk  vdda  0  sample_switch
ir2   top_r2  0  pwl(0 0 1300n 0 1301n 20u 1516n 20u 1517n 0)
vr3   src_r3   0  0.60
vrx3  srcx_r3  0  0.60
rr3   src_r3   in_r3   1k
rrx3  srcx_r3  inx_r3  1k
xr3   in_r3  inx_r3  top_r3  trk  vdda  0  sample_switch
ir3   top_r3  0  pwl(0 0 1300n 0 1301n 20u 1516n 20u 1517n 0)
vr4   src_r4   0  0.75
vrx4  srcx_r4  0  0.45
rr4   src_r4   in_r4   1k
rrx4  srcx_r4  inx_r4  1k
xr4   in_r4  inx_r4  top_r4  trk  vdda  0  sample_switch
ir4   top_r4  0  pwl(0 0 1300n 0 1301n 20u 1516n 20u 1517n 0)
vr5   src_r5   0  0.90
vrx5  srcx_r5  0  0.30
rr5   src_r5   in_r5   1k
rrx5  srcx_r5  inx_r5  1k
xr5   in_r5  inx_r5  top_r5  trk  vdda  0  sample_switch
ir5   top_r5  0  pwl(0 0 1300n 0 1301n 20u 1516n 20u 1517n 0)
vr6   src_r6   0  1.05
vrx6  srcx_r6  0  0.15
rr6   src_r6   in_r6   1k
rrx6  srcx_r6  inx_r6  1k
xr6   in_r6  inx_r6  top_r6  trk  vdda  0  sample_switch
ir6   top_r6  0  pwl(0 0 1300n 0 1301n 20u 1516n 20u 1517n 0)

* Only the nodes that the figures read are kept
.save v(vdda) v(trk) v(src_hp) v(src_hn)
+ v(in_hp) v(inx_hp) v(top_hp)
+ v(xhp.g) v(xhp.cbb) v(xhp.cbt) v(xhp.x) v(xhp.xn) v(xhp.n1) v(xhp.keep)
+ v(xhp.kp) v(xhp.trkb) v(xhp.trkd) v(xhp.trkbd) v(xhp.trkds) v(xhp.trkbs)
+ v(in_hn) v(inx_hn) v(top_hn)
+ v(xhn.g) v(xhn.cbb) v(xhn.cbt) v(xhn.x) v(xhn.xn) v(xhn.n1) v(xhn.keep)
+ v(xhn.kp) v(xhn.trkb) v(xhn.trkd) v(xhn.trkbd) v(xhn.trkds) v(xhn.trkbs)
+ v(in_xp) v(inx_xp) v(top_xp)
+ v(xxp.g) v(xxp.cbb) v(xxp.cbt) v(xxp.x) v(xxp.xn) v(xxp.n1) v(xxp.keep)
+ v(xxp.kp) v(xxp.trkb) v(xxp.trkd) v(xxp.trkbd) v(xxp.trkds) v(xxp.trkbs)
+ v(in_xn) v(inx_xn) v(top_xn)
+ v(xxn.g) v(xxn.cbb) v(xxn.cbt) v(xxn.x) v(xxn.xn) v(xxn.n1) v(xxn.keep)
+ v(xxn.kp) v(xxn.trkb) v(xxn.trkd) v(xxn.trkbd) v(xxn.trkds) v(xxn.trkbs)
+ v(in_r0) v(in_r1) v(in_r2) v(in_r3) v(in_r4) v(in_r5) v(in_r6)
+ v(top_r0) v(top_r1) v(top_r2) v(top_r3) v(top_r4) v(top_r5) v(top_r6)

.control
run

* on-resistance across the switch, with the input behind its 1 kohm
let ron = vector(7)
let drop0 = v(in_r0) - v(top_r0)
meas tran ra0 find drop0 at=1295n
meas tran rb0 find drop0 at=1515n
let ron[0] = (rb0 - ra0) / 20u
let drop1 = v(in_r1) - v(top_r1)
meas tran ra1 find drop1 at=1295n
meas tran rb1 find drop1 at=1515n
let ron[1] = (rb1 - ra1) / 20u
let drop2 = v(in_r2) - v(top_r2)
meas tran ra2 find drop2 at=1295n
meas tran rb2 find drop2 at=1515n
let ron[2] = (rb2 - ra2) / 20u
let drop3 = v(in_r3) - v(top_r3)
meas tran ra3 find drop3 at=1295n
meas tran rb3 find drop3 at=1515n
let ron[3] = (rb3 - ra3) / 20u
let drop4 = v(in_r4) - v(top_r4)
meas tran ra4 find drop4 at=1295n
meas tran rb4 find drop4 at=1515n
let ron[4] = (rb4 - ra4) / 20u
let drop5 = v(in_r5) - v(top_r5)
meas tran ra5 find drop5 at=1295n
meas tran rb5 find drop5 at=1515n
let ron[5] = (rb5 - ra5) / 20u
let drop6 = v(in_r6) - v(top_r6)
meas tran ra6 find drop6 at=1295n
meas tran rb6 find drop6 at=1515n
let ron[6] = (rb6 - ra6) / 20u
let ron_max = vecmax(ron)
let ron_spread = vecmax(ron) - vecmin(ron)

* differential tracking error just before TRK falls
let t_track1 = t_h1 - 1e-9
let t_track2 = t_h2 - 1e-9
let track = v(top_hp) - v(top_hn) - v(src_hp) + v(src_hn)
meas tran track_up find track at=$&t_track1
meas tran track_down find track at=$&t_track2
let track_err = max(abs(track_up), abs(track_down)) / lsb

* terminal voltages of every device, and junctions, in both pairs
let vdev = 0
let vjunction = 0
foreach s hp hn xp xn
  let vdev = max(vdev, vecmax(abs(v(x{$s}.g)-v(top_{$s}))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.g)-v(in_{$s}))))
  let vdev = max(vdev, vecmax(abs(v(in_{$s})-v(top_{$s}))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.cbb)-v(x{$s}.g))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.cbb)-v(in_{$s}))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.g)-v(vdda))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.cbt)-v(x{$s}.g))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.cbt)-v(vdda))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.cbt)-v(x{$s}.x))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.g)-v(x{$s}.x))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.cbb)-v(x{$s}.x))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.n1)-v(vdda))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.g)-v(x{$s}.n1))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.keep))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.keep)-v(x{$s}.n1))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.n1))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.keep)-v(vdda))))
  let vdev = max(vdev, vecmax(abs(v(vdda)-v(x{$s}.xn))))
  let vdev = max(vdev, vecmax(abs(v(vdda)-v(x{$s}.x))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.x)-v(x{$s}.xn))))
  let vdev = max(vdev, vecmax(abs(v(trk)-v(vdda))))
  let vdev = max(vdev, vecmax(abs(v(trk)-v(x{$s}.xn))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.cbb)-v(trk))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.cbb)-v(x{$s}.xn))))
  let vdev = max(vdev, vecmax(abs(v(trk)-v(x{$s}.trkb))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkb)-v(vdda))))
  let vdev = max(vdev, vecmax(abs(v(trk))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkb))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkb)-v(x{$s}.trkd))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkd)-v(vdda))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkd))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkbd)-v(x{$s}.trkd))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkbd)-v(vdda))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkbd))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkb)-v(x{$s}.trkds))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkds)-v(vdda))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkds))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkbs)-v(x{$s}.trkds))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkbs)-v(vdda))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.trkbs))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.kp)-v(trk))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.kp)-v(vdda))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.kp)-v(x{$s}.trkds))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.keep)-v(x{$s}.trkds))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.keep)-v(x{$s}.kp))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.keep)-v(trk))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.cbb)-v(x{$s}.trkbs))))
  let vdev = max(vdev, vecmax(abs(v(x{$s}.cbb))))
  let vdev = max(vdev, vecmax(abs(v(top_{$s}))))
  let vdev = max(vdev, vecmax(abs(v(inx_{$s}))))
  let vdev = max(vdev, vecmax(abs(v(inx_{$s})-v(top_{$s}))))
  let vjunction = max(vjunction, vecmax(abs(v(in_{$s}))))
  let vjunction = max(vjunction, vecmax(abs(v(top_{$s}))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.cbb))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.cbt)-v(vdda))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.cbt))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.cbt)-v(x{$s}.g))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.g))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.n1))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.n1)-v(vdda))))
  let vjunction = max(vjunction, vecmax(abs(v(vdda))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.cbt)-v(x{$s}.x))))
  let vjunction = max(vjunction, vecmax(abs(-v(x{$s}.x))))
  let vjunction = max(vjunction, vecmax(abs(-v(x{$s}.xn))))
  let vjunction = max(vjunction, vecmax(abs(v(vdda)-v(x{$s}.xn))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.trkb)-v(vdda))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.trkb))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.trkd)-v(vdda))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.trkd))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.trkbd)-v(vdda))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.trkbd))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.trkds)-v(vdda))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.trkds))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.trkbs)-v(vdda))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.trkbs))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.kp)-v(vdda))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.keep)-v(vdda))))
  let vjunction = max(vjunction, vecmax(abs(v(x{$s}.keep))))
  let vjunction = max(vjunction, vecmax(abs(v(inx_{$s}))))
end
let vdev_ratio = vdev / vdda_level
let vjunction_ratio = vjunction / (2 * vdda_level)

echo "ron_max_ohm = $&ron_max"
echo "ron_spread_ohm = $&ron_spread"
echo "track_err_lsb = $&track_err"
echo "vdev_max_v = $&vdev"
echo "vdev_ratio = $&vdev_ratio"
echo "vjunction_max_v = $&vjunction"
echo "vjunction_ratio = $&vjunction_ratio"
.endc
