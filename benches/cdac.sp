* cdac.sp  Capacitor DAC testbench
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

* MSB, then bits 7 to 0, of the floating arrays
vmsb   msbin   0  pwl(0 0 600n 0 601n {vddd})
rmsb   msbin   msb  50
vlow   lowin   0  pwl(0 0 1100n 0 1101n {vddd})
rlow   lowin   low  50

* The VREF halves start at VSS here, so the whole array steps up as before
vmsbn  msbnin  0  pwl(0 0 10n {vddd} 600n {vddd} 601n 0)
rmsbn  msbnin  msbn  50
vlown  lownin  0  pwl(0 0 10n {vddd} 1100n {vddd} 1101n 0)
rlown  lownin  lown  50

* ------------------------------------------------------------------------------
* Capacitance, top plate held by a source
* ------------------------------------------------------------------------------

* The bottom plates follow a slow 0.1 V step of their own VREF, because the
* charge of a fast edge integrates poorly at the transient's time points.
vramp  ramp  0  pwl(0 0 10n {vref} 300n {vref} 320n {vref+0.1})
vtopa  topa  0  0.6
xa     topa  0 0 0 0 0 0 0 0 vddd  vddd vddd  ramp  vddd  0  cdac
vtopb  topb  0  0.6
xb     topb  vddd vddd vddd vddd vddd vddd vddd vddd vddd  0 0  ramp  vddd  0  cdac
vtopc  topc  0  pwl(0 0.6 300n 0.6 320n 0.7)
xc     topc  0 0 0 0 0 0 0 0 0  0 0  vref  vddd  0  cdac

* ------------------------------------------------------------------------------
* Settling and gain, top plate sampled at 0.15 V and 0.6 V
* ------------------------------------------------------------------------------

vin2   in2s  0  0.15
rin2   in2s  in2  1k
xs2    in2   in2   top2  trk  vdda  0  sample_switch
x2     top2  msb low low low low low low low low  msbn lown  vref  vddd  0  cdac
xc2    top2  0  cparasitic c=30f

vin3   in3s  0  0.6
rin3   in3s  in3  1k
xs3    in3   in3   top3  trk  vdda  0  sample_switch
x3     top3  msb 0 0 0 0 0 0 0 0  msbn vddd  vref  vddd  0  cdac
xc3    top3  0  cparasitic c=30f

* ------------------------------------------------------------------------------
* VREF leakage with every UP low
* ------------------------------------------------------------------------------

vtop4  top4  0  0.6
x4     top4  0 0 0 0 0 0 0 0 0  0 0  vrefl  vddd  0  cdac

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4
.tran 0.05n 1600n 0 1n
.save v(top2) v(top3) v(vref) i(vtopa) i(vtopb) i(vtopc) i(vrefl)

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

* MSB settling of the floating top plates
let tau = 0
let settle = 0
foreach node top2 top3
  meas tran v0 find v($node) at=595n
  meas tran vf find v($node) at=1000n
  let l63 = v0 + 0.632 * (vf - v0)
  let l95 = v0 + 0.95 * (vf - v0)
  meas tran t63 when v($node)=$&l63 rise=1
  meas tran t95 when v($node)=$&l95 rise=1
  meas tran v120 find v($node) at=720.5n
  let this = (t95 - t63) / 1.996
  if this > tau
    let tau = this
  end
  if abs(v120 - vf) / lsb > settle
    let settle = abs(v120 - vf) / lsb
  end
end

* gain from the full step of the array sampled at 0.15 V
meas tran va find v(top2) at=595n
meas tran vb find v(top2) at=1500n
let gain_error = 100 * (1 - (vb - va) * ct / (vref_dc * switched))

* leakage, averaged after the power-up edges have settled
meas tran i_leak avg i(vrefl) from=200n to=1500n

let unit_ff = unit * 1e15
let ct_pf = ct * 1e12
let cp_ff = cp * 1e15
let tau_ns = tau * 1e9
let leak_ua = abs(i_leak) * 1e6
echo "unit_ff = $&unit_ff"
echo "ct_pf = $&ct_pf"
echo "cp_ff = $&cp_ff"
echo "gain_error_pct = $&gain_error"
echo "tau_ns = $&tau_ns"
echo "settle_lsb = $&settle"
echo "leak_ua = $&leak_ua"
.endc

.end
