* sample_switch.sp  Sampling switch testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Models and cells
* ------------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/build/cells/sample_switch.spice
.include $ROOT/build/cells/cdac.spice

* ------------------------------------------------------------------------------
* Supplies and track clock
* ------------------------------------------------------------------------------

* Supplies ramp up from zero, so the run starts from a power-up and not
* from one of the operating points that the bootstrap loop allows.
vdda  vdda    0  pwl(0 0 10n {vdd})
vddd  vddd    0  pwl(0 0 10n {vddd})
vref  vrefin  0  pwl(0 0 10n {vref})
rref  vrefin  vref  10

* Track windows open 2.5 ns after the cycle-0 edge and close 518 ns later.
vtrk  trkin  0  pwl(0 0 20n 0 21n {vddd} 519n {vddd} 520n 0
+                  1002n 0 1003n {vddd} 1520n {vddd} 1521n 0
+                  23002n 0 23003n {vddd} 23520n {vddd} 23521n 0)
rtrk  trkin  trk  50

* ------------------------------------------------------------------------------
* Tracking and droop, input held during hold
* ------------------------------------------------------------------------------

vina  sa   0  pwl(0 0.15 600n 0.15 601n 1.05 22400n 1.05 22401n 0.15)
rina  sa   ina  1k
xa    ina  ina  topa  trk  vdda  0  sample_switch
xda   topa 0 0 0 0 0 0 0 0 0  0 0  vref  vddd  0  cdac
xca   topa 0  cparasitic c=30f

* ------------------------------------------------------------------------------
* Droop with the input at the other end of its range
* ------------------------------------------------------------------------------

vinb  sb   0  pwl(0 0.15 600n 0.15 601n 1.05 1530n 1.05 1531n 0.15
+                  23530n 0.15 23531n 1.05)
rinb  sb   inb  1k
xb    inb  inb  topb  trk  vdda  0  sample_switch
xdb   topb 0 0 0 0 0 0 0 0 0  0 0  vref  vddd  0  cdac
xcb   topb 0  cparasitic c=30f

* ------------------------------------------------------------------------------
* On-resistance, 20 uA step at seven input levels
* ------------------------------------------------------------------------------

vi0  vi0  0  0.15
xr0  vi0  vi0  out0  trk  vdda  0  sample_switch
xcr0 out0  0  cparasitic c=30f
ir0  out0  0  pwl(0 0 1300n 0 1301n 20u)
vi1  vi1  0  0.30
xr1  vi1  vi1  out1  trk  vdda  0  sample_switch
xcr1 out1  0  cparasitic c=30f
ir1  out1  0  pwl(0 0 1300n 0 1301n 20u)
vi2  vi2  0  0.45
xr2  vi2  vi2  out2  trk  vdda  0  sample_switch
xcr2 out2  0  cparasitic c=30f
ir2  out2  0  pwl(0 0 1300n 0 1301n 20u)
vi3  vi3  0  0.60
xr3  vi3  vi3  out3  trk  vdda  0  sample_switch
xcr3 out3  0  cparasitic c=30f
ir3  out3  0  pwl(0 0 1300n 0 1301n 20u)
vi4  vi4  0  0.75
xr4  vi4  vi4  out4  trk  vdda  0  sample_switch
xcr4 out4  0  cparasitic c=30f
ir4  out4  0  pwl(0 0 1300n 0 1301n 20u)
vi5  vi5  0  0.90
xr5  vi5  vi5  out5  trk  vdda  0  sample_switch
xcr5 out5  0  cparasitic c=30f
ir5  out5  0  pwl(0 0 1300n 0 1301n 20u)
vi6  vi6  0  1.05
xr6  vi6  vi6  out6  trk  vdda  0  sample_switch
xcr6 out6  0  cparasitic c=30f
ir6  out6  0  pwl(0 0 1300n 0 1301n 20u)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4
.tran 0.05n 44400n 0 10n
.save v(ina) v(inb) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
.save v(out6) v(topa) v(topb) v(trk) v(vdda) v(vi0) v(vi1) v(vi2)
.save v(vi3) v(vi4) v(vi5) v(vi6) v(xa.cbb) v(xa.cbt) v(xa.g) v(xa.keep)
.save v(xa.kp) v(xa.n1) v(xa.trkb) v(xa.trkbd) v(xa.trkbs) v(xa.trkd) v(xa.trkds) v(xa.x)
.save v(xa.xn) v(xb.cbb) v(xb.cbt) v(xb.g) v(xb.keep) v(xb.kp) v(xb.n1) v(xb.trkb)
.save v(xb.trkbd) v(xb.trkbs) v(xb.trkd) v(xb.trkds) v(xb.x) v(xb.xn)

.control
run
let lsb = 1.758m

* on-resistance
let ron = vector(7)
meas tran r0a find v(out0) at=1295n
meas tran r0b find v(out0) at=1515n
let ron[0] = (r0a - r0b) / 20u
meas tran r1a find v(out1) at=1295n
meas tran r1b find v(out1) at=1515n
let ron[1] = (r1a - r1b) / 20u
meas tran r2a find v(out2) at=1295n
meas tran r2b find v(out2) at=1515n
let ron[2] = (r2a - r2b) / 20u
meas tran r3a find v(out3) at=1295n
meas tran r3b find v(out3) at=1515n
let ron[3] = (r3a - r3b) / 20u
meas tran r4a find v(out4) at=1295n
meas tran r4b find v(out4) at=1515n
let ron[4] = (r4a - r4b) / 20u
meas tran r5a find v(out5) at=1295n
meas tran r5b find v(out5) at=1515n
let ron[5] = (r5a - r5b) / 20u
meas tran r6a find v(out6) at=1295n
meas tran r6b find v(out6) at=1515n
let ron[6] = (r6a - r6b) / 20u
let ron_max = vecmax(ron)
let ron_spread = vecmax(ron) - vecmin(ron)

* tracking error at the sampling edge
meas tran up_end find v(topa) at=1520n
meas tran down_end find v(topa) at=23520n
let track_up = abs(1.05 - up_end) / lsb
let track_down = abs(down_end - 0.15) / lsb
let track_err = track_up
if track_down > track_err
  let track_err = track_down
end

* hold droop over 20.8 us, input held
meas tran a1 find v(topa) at=1570n
meas tran a2 find v(topa) at=22370n
meas tran a3 find v(topa) at=23570n
meas tran a4 find v(topa) at=44370n
let droop = abs(a2 - a1) / lsb
if abs(a4 - a3) / lsb > droop
  let droop = abs(a4 - a3) / lsb
end

* hold droop, input at the other end
meas tran b1 find v(topb) at=1570n
meas tran b2 find v(topb) at=22370n
meas tran b3 find v(topb) at=23570n
meas tran b4 find v(topb) at=44370n
let droop_cross = abs(b2 - b1) / lsb
if abs(b4 - b3) / lsb > droop_cross
  let droop_cross = abs(b4 - b3) / lsb
end

* device voltages over the whole run
let terminal = vector(96)
let terminal[0] = vecmax(abs(v(xa.g)-v(topa)))
let terminal[1] = vecmax(abs(v(xa.g)-v(ina)))
let terminal[2] = vecmax(abs(v(ina)-v(topa)))
let terminal[3] = vecmax(abs(v(xa.g)-v(xa.cbb)))
let terminal[4] = vecmax(abs(v(ina)-v(xa.cbb)))
let terminal[5] = vecmax(abs(v(xa.g)-v(vdda)))
let terminal[6] = vecmax(abs(v(xa.g)-v(xa.cbt)))
let terminal[7] = vecmax(abs(v(xa.cbt)-v(vdda)))
let terminal[8] = vecmax(abs(v(xa.x)-v(xa.cbt)))
let terminal[9] = vecmax(abs(v(xa.x)-v(xa.g)))
let terminal[10] = vecmax(abs(v(xa.x)-v(xa.cbb)))
let terminal[11] = vecmax(abs(v(vdda)-v(xa.n1)))
let terminal[12] = vecmax(abs(v(xa.g)-v(xa.n1)))
let terminal[13] = vecmax(abs(v(xa.keep)))
let terminal[14] = vecmax(abs(v(xa.keep)-v(xa.n1)))
let terminal[15] = vecmax(abs(v(xa.n1)))
let terminal[16] = vecmax(abs(v(xa.keep)-v(vdda)))
let terminal[17] = vecmax(abs(v(vdda)-v(xa.xn)))
let terminal[18] = vecmax(abs(v(vdda)-v(xa.x)))
let terminal[19] = vecmax(abs(v(xa.x)-v(xa.xn)))
let terminal[20] = vecmax(abs(v(trk)-v(vdda)))
let terminal[21] = vecmax(abs(v(trk)-v(xa.xn)))
let terminal[22] = vecmax(abs(v(trk)-v(xa.cbb)))
let terminal[23] = vecmax(abs(v(xa.xn)-v(xa.cbb)))
let terminal[24] = vecmax(abs(v(trk)-v(xa.trkb)))
let terminal[25] = vecmax(abs(v(xa.trkb)-v(vdda)))
let terminal[26] = vecmax(abs(v(trk)))
let terminal[27] = vecmax(abs(v(xa.trkb)))
let terminal[28] = vecmax(abs(v(xa.trkb)-v(xa.trkd)))
let terminal[29] = vecmax(abs(v(xa.trkd)-v(vdda)))
let terminal[30] = vecmax(abs(v(xa.trkd)))
let terminal[31] = vecmax(abs(v(xa.trkd)-v(xa.trkbd)))
let terminal[32] = vecmax(abs(v(xa.trkbd)-v(vdda)))
let terminal[33] = vecmax(abs(v(xa.trkbd)))
let terminal[34] = vecmax(abs(v(xa.trkb)-v(xa.trkds)))
let terminal[35] = vecmax(abs(v(xa.trkds)-v(vdda)))
let terminal[36] = vecmax(abs(v(xa.trkds)))
let terminal[37] = vecmax(abs(v(xa.trkds)-v(xa.trkbs)))
let terminal[38] = vecmax(abs(v(xa.trkbs)-v(vdda)))
let terminal[39] = vecmax(abs(v(xa.trkbs)))
let terminal[40] = vecmax(abs(v(trk)-v(xa.kp)))
let terminal[41] = vecmax(abs(v(xa.kp)-v(vdda)))
let terminal[42] = vecmax(abs(v(xa.trkds)-v(xa.kp)))
let terminal[43] = vecmax(abs(v(xa.trkds)-v(xa.keep)))
let terminal[44] = vecmax(abs(v(xa.keep)-v(xa.kp)))
let terminal[45] = vecmax(abs(v(trk)-v(xa.keep)))
let terminal[46] = vecmax(abs(v(xa.trkbs)-v(xa.cbb)))
let terminal[47] = vecmax(abs(v(xa.cbb)))
let terminal[48] = vecmax(abs(v(xb.g)-v(topb)))
let terminal[49] = vecmax(abs(v(xb.g)-v(inb)))
let terminal[50] = vecmax(abs(v(inb)-v(topb)))
let terminal[51] = vecmax(abs(v(xb.g)-v(xb.cbb)))
let terminal[52] = vecmax(abs(v(inb)-v(xb.cbb)))
let terminal[53] = vecmax(abs(v(xb.g)-v(vdda)))
let terminal[54] = vecmax(abs(v(xb.g)-v(xb.cbt)))
let terminal[55] = vecmax(abs(v(xb.cbt)-v(vdda)))
let terminal[56] = vecmax(abs(v(xb.x)-v(xb.cbt)))
let terminal[57] = vecmax(abs(v(xb.x)-v(xb.g)))
let terminal[58] = vecmax(abs(v(xb.x)-v(xb.cbb)))
let terminal[59] = vecmax(abs(v(vdda)-v(xb.n1)))
let terminal[60] = vecmax(abs(v(xb.g)-v(xb.n1)))
let terminal[61] = vecmax(abs(v(xb.keep)))
let terminal[62] = vecmax(abs(v(xb.keep)-v(xb.n1)))
let terminal[63] = vecmax(abs(v(xb.n1)))
let terminal[64] = vecmax(abs(v(xb.keep)-v(vdda)))
let terminal[65] = vecmax(abs(v(vdda)-v(xb.xn)))
let terminal[66] = vecmax(abs(v(vdda)-v(xb.x)))
let terminal[67] = vecmax(abs(v(xb.x)-v(xb.xn)))
let terminal[68] = vecmax(abs(v(trk)-v(vdda)))
let terminal[69] = vecmax(abs(v(trk)-v(xb.xn)))
let terminal[70] = vecmax(abs(v(trk)-v(xb.cbb)))
let terminal[71] = vecmax(abs(v(xb.xn)-v(xb.cbb)))
let terminal[72] = vecmax(abs(v(trk)-v(xb.trkb)))
let terminal[73] = vecmax(abs(v(xb.trkb)-v(vdda)))
let terminal[74] = vecmax(abs(v(trk)))
let terminal[75] = vecmax(abs(v(xb.trkb)))
let terminal[76] = vecmax(abs(v(xb.trkb)-v(xb.trkd)))
let terminal[77] = vecmax(abs(v(xb.trkd)-v(vdda)))
let terminal[78] = vecmax(abs(v(xb.trkd)))
let terminal[79] = vecmax(abs(v(xb.trkd)-v(xb.trkbd)))
let terminal[80] = vecmax(abs(v(xb.trkbd)-v(vdda)))
let terminal[81] = vecmax(abs(v(xb.trkbd)))
let terminal[82] = vecmax(abs(v(xb.trkb)-v(xb.trkds)))
let terminal[83] = vecmax(abs(v(xb.trkds)-v(vdda)))
let terminal[84] = vecmax(abs(v(xb.trkds)))
let terminal[85] = vecmax(abs(v(xb.trkds)-v(xb.trkbs)))
let terminal[86] = vecmax(abs(v(xb.trkbs)-v(vdda)))
let terminal[87] = vecmax(abs(v(xb.trkbs)))
let terminal[88] = vecmax(abs(v(trk)-v(xb.kp)))
let terminal[89] = vecmax(abs(v(xb.kp)-v(vdda)))
let terminal[90] = vecmax(abs(v(xb.trkds)-v(xb.kp)))
let terminal[91] = vecmax(abs(v(xb.trkds)-v(xb.keep)))
let terminal[92] = vecmax(abs(v(xb.keep)-v(xb.kp)))
let terminal[93] = vecmax(abs(v(trk)-v(xb.keep)))
let terminal[94] = vecmax(abs(v(xb.trkbs)-v(xb.cbb)))
let terminal[95] = vecmax(abs(v(xb.cbb)))
let junction = vector(56)
let junction[0] = vecmax(abs(-v(ina)))
let junction[1] = vecmax(abs(-v(topa)))
let junction[2] = vecmax(abs(-v(xa.g)))
let junction[3] = vecmax(abs(-v(xa.cbb)))
let junction[4] = vecmax(abs(v(xa.cbt)-v(vdda)))
let junction[5] = vecmax(abs(v(xa.cbt)-v(xa.g)))
let junction[6] = vecmax(abs(v(xa.cbt)-v(xa.x)))
let junction[7] = vecmax(abs(-v(xa.x)))
let junction[8] = vecmax(abs(-v(xa.n1)))
let junction[9] = vecmax(abs(-v(vdda)))
let junction[10] = vecmax(abs(-v(xa.keep)))
let junction[11] = vecmax(abs(v(vdda)-v(xa.n1)))
let junction[12] = vecmax(abs(v(vdda)-v(xa.keep)))
let junction[13] = vecmax(abs(-v(xa.xn)))
let junction[14] = vecmax(abs(v(vdda)-v(xa.xn)))
let junction[15] = vecmax(abs(v(vdda)-v(trk)))
let junction[16] = vecmax(abs(-v(trk)))
let junction[17] = vecmax(abs(v(vdda)-v(xa.trkb)))
let junction[18] = vecmax(abs(-v(xa.trkb)))
let junction[19] = vecmax(abs(v(vdda)-v(xa.trkd)))
let junction[20] = vecmax(abs(-v(xa.trkd)))
let junction[21] = vecmax(abs(v(vdda)-v(xa.trkbd)))
let junction[22] = vecmax(abs(-v(xa.trkbd)))
let junction[23] = vecmax(abs(v(vdda)-v(xa.trkds)))
let junction[24] = vecmax(abs(-v(xa.trkds)))
let junction[25] = vecmax(abs(v(vdda)-v(xa.trkbs)))
let junction[26] = vecmax(abs(-v(xa.trkbs)))
let junction[27] = vecmax(abs(v(vdda)-v(xa.kp)))
let junction[28] = vecmax(abs(-v(inb)))
let junction[29] = vecmax(abs(-v(topb)))
let junction[30] = vecmax(abs(-v(xb.g)))
let junction[31] = vecmax(abs(-v(xb.cbb)))
let junction[32] = vecmax(abs(v(xb.cbt)-v(vdda)))
let junction[33] = vecmax(abs(v(xb.cbt)-v(xb.g)))
let junction[34] = vecmax(abs(v(xb.cbt)-v(xb.x)))
let junction[35] = vecmax(abs(-v(xb.x)))
let junction[36] = vecmax(abs(-v(xb.n1)))
let junction[37] = vecmax(abs(-v(vdda)))
let junction[38] = vecmax(abs(-v(xb.keep)))
let junction[39] = vecmax(abs(v(vdda)-v(xb.n1)))
let junction[40] = vecmax(abs(v(vdda)-v(xb.keep)))
let junction[41] = vecmax(abs(-v(xb.xn)))
let junction[42] = vecmax(abs(v(vdda)-v(xb.xn)))
let junction[43] = vecmax(abs(v(vdda)-v(trk)))
let junction[44] = vecmax(abs(-v(trk)))
let junction[45] = vecmax(abs(v(vdda)-v(xb.trkb)))
let junction[46] = vecmax(abs(-v(xb.trkb)))
let junction[47] = vecmax(abs(v(vdda)-v(xb.trkd)))
let junction[48] = vecmax(abs(-v(xb.trkd)))
let junction[49] = vecmax(abs(v(vdda)-v(xb.trkbd)))
let junction[50] = vecmax(abs(-v(xb.trkbd)))
let junction[51] = vecmax(abs(v(vdda)-v(xb.trkds)))
let junction[52] = vecmax(abs(-v(xb.trkds)))
let junction[53] = vecmax(abs(v(vdda)-v(xb.trkbs)))
let junction[54] = vecmax(abs(-v(xb.trkbs)))
let junction[55] = vecmax(abs(v(vdda)-v(xb.kp)))
let vdev_max = vecmax(terminal)
let vbulk_max = vecmax(junction)

echo "ron_max_ohm = $&ron_max"
echo "ron_spread_ohm = $&ron_spread"
echo "track_err_lsb = $&track_err"
echo "droop_lsb = $&droop"
echo "droop_cross_lsb = $&droop_cross"
echo "vdev_max_v = $&vdev_max"
echo "vbulk_max_v = $&vbulk_max"
.endc

.end
