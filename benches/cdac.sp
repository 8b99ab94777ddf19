* RADEL capacitor DAC
* ==============================================================================
* cdac.sp  Capacitor DAC pair with split halves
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

* A full-scale conversion at fast-mode timing: capacitor 8 moves on the
* first decision, 7 to 0 together a cycle later. P is the higher side, so
* every UPN rises and each array takes the other's UP[8:7] as DN[8:7].
vmsb   msbin   0  pwl(0 0 600n 0 601n {vddd})
rmsb   msbin   upn8  50
vlow   lowin   0  pwl(0 0 1100n 0 1101n {vddd})
rlow   lowin   upn_low  50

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
xdp    topp  0 0 0 0 0 0 0 0 0  upn8 upn_low  vref  vddd  0  cdac
xdn    topn  upn8 upn_low upn_low upn_low upn_low upn_low upn_low upn_low upn_low  0 0  vref  vddd  0  cdac
xcp    topp  0  cparasitic c=30f
xcn    topn  0  cparasitic c=30f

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
.tran 0.05n 1600n 0 1n
.save v(topp) v(topn) v(vref) i(vtopa) i(vtopb) i(vtopc) i(vrefl)

.control
run
let lsb = 1.758m

* capacitance from the charge that the top-plate source delivers
meas tran q_unit integ i(vtopa) from=290n to=500n
meas tran q_bits integ i(vtopb) from=290n to=500n
meas tran q_top integ i(vtopc) from=290n to=500n
meas tran vref_dc find v(vref) at=500n
let unit = abs(q_unit) / 0.1
let switched = abs(q_bits) / 0.1
let ct = switched + unit
let ctop = abs(q_top) / 0.1
let cp = ctop - ct

* capacitor 8: one decision lowers P and raises N by the same step
meas tran p0 find v(topp) at=595n
meas tran n0 find v(topn) at=595n
meas tran p1 find v(topp) at=1095n
meas tran n1 find v(topn) at=1095n
let step_p = p1 - p0
let step_n = n1 - n0
let split_mismatch = abs(step_p + step_n) / lsb

* top-plate time constant from the 63 % and 95 % points of that step
let tau = 0
let settle = 0
foreach node topp topn
  meas tran v0 find v($node) at=595n
  meas tran vf find v($node) at=1095n
  let l63 = v0 + 0.632 * (vf - v0)
  let l95 = v0 + 0.95 * (vf - v0)
  meas tran t63 when v($node)=$&l63 td=595n cross=1
  meas tran t95 when v($node)=$&l95 td=595n cross=1
  meas tran v120 find v($node) at=720.5n
  let this = (t95 - t63) / 1.996
  if this > tau
    let tau = this
  end
  if abs(v120 - vf) / lsb > settle
    let settle = abs(v120 - vf) / lsb
  end
end

* Differential full-scale step of the conversion against 511/512 of VREF.
* It falls short by Cp, the dummy unit and the loads on the top plates.
meas tran p2 find v(topp) at=1595n
meas tran n2 find v(topn) at=1595n
let full_step = (p0 - n0) - (p2 - n2)
let gain_error = 100 * (1 - full_step / (vref_dc * 511 / 512))

* leakage, averaged after the power-up edges have settled
meas tran i_leak avg i(vrefl) from=200n to=1500n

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
.endc

.end
