* RADEL capacitor DAC
* ==============================================================================
* cdac.sp  Capacitor DAC pair with split halves
* ==============================================================================

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

.include $ROOT/build/cells/sample_switch.spice
.include $ROOT/build/cells/cdac.spice

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------

vdda   vdda    0  pwl(0 0 10n {vdd})
vddd   vddd    0  pwl(0 0 10n {vddd})
vref   vrefin  0  pwl(0 0 10n {vref})
rref   vrefin  vref  10
vrefl  vreflin 0  pwl(0 0 10n {vref})
rrefl  vreflin vrefl 10

vtrk   trkin   0  pwl(0 0 20n 0 21n {vddd} 519n {vddd} 520n 0)
rtrk   trkin   trk  50

* A full-scale conversion: capacitor 8 moves on the first decision at
* fast-mode timing, then 7 to 0 one at a time 100 ns apart, so that each
* step can be read alone. P is the higher side, so every UPN rises and each
* array takes the other's UP[8:7] as DN[8:7].
vup8   up8in   0  pwl(0 0 600n 0 601n {vddd})
vup7   up7in   0  pwl(0 0 1100n 0 1101n {vddd})
vup6   up6in   0  pwl(0 0 1200n 0 1201n {vddd})
vup5   up5in   0  pwl(0 0 1300n 0 1301n {vddd})
vup4   up4in   0  pwl(0 0 1400n 0 1401n {vddd})
vup3   up3in   0  pwl(0 0 1500n 0 1501n {vddd})
vup2   up2in   0  pwl(0 0 1600n 0 1601n {vddd})
vup1   up1in   0  pwl(0 0 1700n 0 1701n {vddd})
vup0   up0in   0  pwl(0 0 1800n 0 1801n {vddd})
rup8   up8in   upn8  50
rup7   up7in   upn7  50
rup6   up6in   upn6  50
rup5   up5in   upn5  50
rup4   up4in   upn4  50
rup3   up3in   upn3  50
rup2   up2in   upn2  50
rup1   up1in   upn1  50
rup0   up0in   upn0  50

* ------------------------------------------------------------------------------
* Capacitance, top plate held by a source
* ------------------------------------------------------------------------------

* The bottom plates follow a slow 0.1 V step of their own VREF, because the
* charge of a fast edge integrates poorly at the transient's time points.
* DN high puts the VREF halves on VSS, so bit 0 alone moves in xa, and xb
* moves every bit with both halves of 8 and 7.
vramp  ramp  0  pwl(0 0 10n {vref} 300n {vref} 320n {vref+0.1})
* Sources ramp up with the supplies, so the first operating point is found
* without ngspice's transient fallback.
vtopa  topa  0  pwl(0 0 10n 0.6)
xa     topa  0 0 0 0 0 0 0 0 vddd  vddd vddd  ramp  vddd  0  cdac
vtopb  topb  0  pwl(0 0 10n 0.6)
xb     topb  vddd vddd vddd vddd vddd vddd vddd vddd vddd  0 0  ramp  vddd  0  cdac
vtopc  topc  0  pwl(0 0 10n 0.6 300n 0.6 320n 0.7)
xc     topc  0 0 0 0 0 0 0 0 0  0 0  vref  vddd  0  cdac

* ------------------------------------------------------------------------------
* Pair sampled at full scale, stepping as in a conversion
* ------------------------------------------------------------------------------

vinp   srcp  0  pwl(0 0 10n 1.05)
vinn   srcn  0  pwl(0 0 10n 0.15)
rinp   srcp  inp   1k
rinn   srcn  inn   1k
rinpx  srcn  inpx  1k
rinnx  srcp  innx  1k
xsp    inp  inpx  topp  trk  vdda  0  sample_switch
xsn    inn  innx  topn  trk  vdda  0  sample_switch
xdp    topp  0 0 0 0 0 0 0 0 0  upn8 upn7  vref  vddd  0  cdac
xdn    topn  upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0  0 0  vref  vddd  0  cdac

* ------------------------------------------------------------------------------
* VREF leakage of both arrays in power-down
* ------------------------------------------------------------------------------

* Every UP and DN low: the VSS halves and bits 6 to 0 on VSS, the VREF
* halves on VREF. The top plates sit at mid-range.
vtop4  top4  0  pwl(0 0 10n 0.6)
x4p    top4  0 0 0 0 0 0 0 0 0  0 0  vrefl  vddd  0  cdac
x4n    top4  0 0 0 0 0 0 0 0 0  0 0  vrefl  vddd  0  cdac

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4
.tran 0.05n 1900n 0 1n
.save v(topp) v(topn) v(vref) i(vtopa) i(vtopb) i(vtopc) i(vrefl)

.control
run
let lsb = 1.758m
let failures = 0

* capacitance from the charge that the top-plate source delivers
let q_unit = 0
let q_bits = 0
let q_top = 0
let vref_dc = -1
meas tran q_unit integ i(vtopa) from=290n to=500n
meas tran q_bits integ i(vtopb) from=290n to=500n
meas tran q_top integ i(vtopc) from=290n to=500n
meas tran vref_dc find v(vref) at=500n
if q_unit eq 0 or q_bits eq 0 or q_top eq 0 or vref_dc lt 0
  echo "cdac: capacitance or reference measure failed"
  let failures = failures + 1
end
let unit = abs(q_unit) / 0.1
let switched = abs(q_bits) / 0.1
let ct = switched + unit
let ctop = abs(q_top) / 0.1
let cp = ctop - ct

* top plates before every decision and at the end
let p0 = -1
let n0 = -1
let p1 = -1
let n1 = -1
let p2 = -1
let n2 = -1
meas tran p0 find v(topp) at=595n
meas tran n0 find v(topn) at=595n
meas tran p1 find v(topp) at=1095n
meas tran n1 find v(topn) at=1095n
meas tran p2 find v(topp) at=1895n
meas tran n2 find v(topn) at=1895n
if p0 lt 0 or n0 lt 0 or p1 lt 0 or n1 lt 0 or p2 lt 0 or n2 lt 0
  echo "cdac: top-plate measure failed"
  let failures = failures + 1
end

* capacitor 8: one decision lowers P and raises N by the same step
let step_p = p1 - p0
let step_n = n1 - n0
let split_mismatch = abs(step_p + step_n) / lsb

* top-plate time constant from the 63 % and 95 % points of that step
let tau = 0
let settle = 0
foreach node topp topn
  let v0 = -1
  let vf = -1
  meas tran v0 find v($node) at=595n
  meas tran vf find v($node) at=1095n
  let l63 = v0 + 0.632 * (vf - v0)
  let l95 = v0 + 0.95 * (vf - v0)
  let t63 = -1
  let t95 = -1
  let v120 = -1
  meas tran t63 when v($node)=$&l63 td=595n cross=1
  meas tran t95 when v($node)=$&l95 td=595n cross=1
  meas tran v120 find v($node) at=720.5n
  if v0 lt 0 or vf lt 0 or t63 lt 595n or t95 le t63 or v120 lt 0
    echo "cdac: settling measure failed on $node"
    let failures = failures + 1
  end
  let this = (t95 - t63) / 1.996
  if this gt tau
    let tau = this
  end
  if abs(v120 - vf) / lsb gt settle
    let settle = abs(v120 - vf) / lsb
  end
end

* Differential full-scale step of the conversion against 511/512 of VREF.
* It falls short by the array's own Cp, the dummy unit and the switches. The
* comparator and the top-plate wiring are left to the core's bench, which
* holds the drawn ones.
let full_step = (p0 - n0) - (p2 - n2)
let gain_error = 100 * (1 - full_step / (vref_dc * 511 / 512))

* Each capacitor's differential step against its binary share of the full
* scale, in units of the full scale over 511. Gain error cancels, so what
* is left is the mismatch of the weights, for 8 and 7 with both halves.
let weight_err = 0
let weight = 256
let before = 595n
let after = 1095n
foreach bit 8 7 6 5 4 3 2 1 0
  let pb = -1
  let nb = -1
  let pa = -1
  let na = -1
  meas tran pb find v(topp) at=$&before
  meas tran nb find v(topn) at=$&before
  meas tran pa find v(topp) at=$&after
  meas tran na find v(topn) at=$&after
  if pb lt 0 or nb lt 0 or pa lt 0 or na lt 0
    echo "cdac: step measure failed on capacitor $bit"
    let failures = failures + 1
  end
  let step = (pb - nb) - (pa - na)
  let error = step / (full_step / 511) - weight
  echo "weight_err_c$bit = $&error"
  if abs(error) gt weight_err
    let weight_err = abs(error)
  end
  let weight = weight / 2
  let before = after
  let after = after + 100n
end

* leakage, averaged after the power-up edges have settled
let i_leak = 1
meas tran i_leak avg i(vrefl) from=200n to=1500n
if i_leak eq 1
  echo "cdac: leakage measure failed"
  let failures = failures + 1
end

if failures gt 0
  echo "cdac: $&failures failed measures"
  quit 1
end

let unit_ff = unit * 1e15
let ct_pf = ct * 1e12
let cp_ff = cp * 1e15
let tau_ns = tau * 1e9
let leak_ua = abs(i_leak) * 1e6
let step_p_mv = step_p * 1e3
let step_n_mv = step_n * 1e3
echo "unit_ff = $&unit_ff"
echo "ct_pf = $&ct_pf"
echo "cp_ff = $&cp_ff"
echo "gain_error_pct = $&gain_error"
echo "step_p_mv = $&step_p_mv"
echo "step_n_mv = $&step_n_mv"
echo "split_mismatch_lsb = $&split_mismatch"
echo "tau_ns = $&tau_ns"
echo "settle_lsb = $&settle"
echo "leak_ua = $&leak_ua"
echo "weight_err_lsb = $&weight_err"
.endc

.end
