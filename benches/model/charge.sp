* model_charge: RADEL comparator input charge against input, fast mode
* ==============================================================================
* charge.sp  quasi-static input charge in the track and decide states
* ==============================================================================

* The differential input ramps from -0.9 to +0.9 V with TRK high, TRK then
* falls at +0.9 V, and the input ramps back to -0.9 V with the tail on and
* the latch in reset. The charge into INP is the running integral of its
* source current, so both sweeps share one reference across the state change.
* Each ramp takes 2 us, over a thousand preamplifier time constants.

.param cm      = 0.6
.param full    = 0.9
.param t_start = 1u
.param t_ramp  = 2u
.param t_turn  = {t_start + t_ramp}
.param t_back  = {t_turn + 500n}
.param t_end   = {t_back + t_ramp + 100n}

* ------------------------------------------------------------------------------
* Comparator with its bias and buffer loads
* ------------------------------------------------------------------------------

vsrcp srcp 0 pwl(0 0 200n {cm - full / 2} {t_start} {cm - full / 2} {t_turn} {cm + full / 2}
+                {t_back} {cm + full / 2} {t_back + t_ramp} {cm - full / 2})
vsrcn srcn 0 pwl(0 0 200n {cm + full / 2} {t_start} {cm + full / 2} {t_turn} {cm - full / 2}
+                {t_back} {cm - full / 2} {t_back + t_ramp} {cm + full / 2})
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xbias ibias pd vdda 0 bias
xdut inp inn clkc trk ibias mode pd outp outn vdda 0 comparator
xloadp bufp outp vddd 0 sg13g2_buf_1
xloadn bufn outn vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Supplies and logic drives
* ------------------------------------------------------------------------------

vdda  vdda 0 pwl(0 0 200n {vdd})
vddd  vddd 0 pwl(0 0 200n {vddd})
vpd   pd_src   0 pwl(0 0 200n {vddd} 300n {vddd} 301n 0)
vmode mode_src 0 0
vtrk  trk_src  0 pwl(0 0 200n {vddd} {t_turn + 100n} {vddd} {t_turn + 101n} 0)
vclkc clkc_src 0 0
rpd   pd_src   pd   50
rmode mode_src mode 50
rtrk  trk_src  trk  50
rclkc clkc_src clkc 50

.csparam cm      = {cm}
.csparam full    = {full}
.csparam t_start = {t_start}
.csparam t_ramp  = {t_ramp}
.csparam t_back  = {t_back}

.option method=gear reltol=1e-4 klu
.tran 1n {t_end} 0 10n
.save v(srcp) v(srcn) i(vsrcp)

.control
run

* charge into INP, the source current being that into its own terminal
let charge = -integ(i(vsrcp))
let differential = v(srcp) - v(srcn)
let point = 0
while point < 9
  let input = -full + point * full / 4
  let rising = t_start + (input + full) / (2 * full) * t_ramp
  let falling = t_back + (full - input) / (2 * full) * t_ramp
  let track = 1
  let decide = 1
  meas tran track find charge at=$&rising
  meas tran decide find charge at=$&falling
  echo "charge $&input $&track $&decide"
  let point = point + 1
end
.endc
.end
