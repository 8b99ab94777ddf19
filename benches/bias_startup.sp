* bias_startup: RADEL bias start-up after PD release and VDDA ramp
* ==============================================================================
* bias_startup.sp  bias start-up into the comparator load
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The supply ramps in 1 us, a slow on-chip regulator start. Settling counts from
* PD falling or from VDDA reaching its final value.
.param release = 200n
.param ramp    = 1u
.param finish  = 3.2u

* ------------------------------------------------------------------------------
* Bias driving one comparator
* ------------------------------------------------------------------------------
* The comparator has its own supply source, so that source carries the
* preamplifier tail current alone while CLKC is low.
.subckt startup_case pd mode vbias vcomp vss
vinp inp_src vss 0.6
vinn inn_src vss 0.6
rinp inp_src inp 1k
rinn inn_src inn 1k
vtrk  trk  vss 0
vclkc clkc vss 0
xbias ibias pd vbias vss bias
xdut inp inn clkc trk ibias mode pd outp outn vcomp vss comparator
xloadp bufp outp vbias vss sg13g2_buf_1
xloadn bufn outn vbias vss sg13g2_buf_1
.ends

* ------------------------------------------------------------------------------
* Cases: PD release and VDDA ramp, each with MODE low and high
* ------------------------------------------------------------------------------
vbias1 vbias1 0 {vdd}
vcomp1 vcomp1 0 {vdd}
vbias2 vbias2 0 {vdd}
vcomp2 vcomp2 0 {vdd}
vbias3 vbias3 0 pwl(0 0 {release} 0 {release + ramp} {vdd})
vcomp3 vcomp3 0 pwl(0 0 {release} 0 {release + ramp} {vdd})
vbias4 vbias4 0 pwl(0 0 {release} 0 {release + ramp} {vdd})
vcomp4 vcomp4 0 pwl(0 0 {release} 0 {release + ramp} {vdd})

vpd    pd_src    0 pwl(0 {vddd} {release} {vddd} {release + 1n} 0)
vfast  fast_src  0 0
vslow  slow_src  0 {vddd}
vlogic logic_src 0 pwl(0 0 {release} 0 {release + ramp} {vddd})
rpd    pd_src    pd     50
rfast  fast_src  fast   50
rslow  slow_src  slow   50
rramp  logic_src rampup 50
vlow   low 0 0

xrelease_fast pd  fast   vbias1 vcomp1 0 startup_case
xrelease_slow pd  slow   vbias2 vcomp2 0 startup_case
xramp_fast    low low    vbias3 vcomp3 0 startup_case
xramp_slow    low rampup vbias4 vcomp4 0 startup_case

* A powered SR latch can rest exactly balanced at the first operating point,
* where its gates would draw crowbar current for the whole run.
.ic v(xrelease_fast.outp)=0 v(xrelease_slow.outp)=0

.option method=gear reltol=1e-4 klu
.tran 1n {finish} 0 2n
.save i(vbias1) i(vcomp1) i(vbias2) i(vcomp2) i(vbias3) i(vcomp3) i(vbias4) i(vcomp4) v(pd) v(vbias3)

.control
run

* start instants
let level_d = v(vbias3)[length(v(vbias3)) - 1]/2
let released = -1
meas tran released when v(pd)=$&level_d fall=1
let near_top = v(vbias3)[length(v(vbias3)) - 1]*0.9999
let powered = -1
meas tran powered when v(vbias3)=$&near_top rise=1
if released lt 0 or powered lt 0
  echo "bias_startup: start instants not found"
  quit 1
end

* Tail current of each case against the settled current of the ramp case in
* the same MODE. A start-up that lands on another operating point never enters
* the band, so it reads the whole record.
let reference_fast = -1
let reference_slow = -1
let ramp_fast = -i(vcomp3)
let ramp_slow = -i(vcomp4)
meas tran reference_fast avg ramp_fast from=2.9u to=3.2u
meas tran reference_slow avg ramp_slow from=2.9u to=3.2u
if reference_fast lt 1e-6 or reference_slow lt 1e-7
  echo "bias_startup: ramp cases carry no tail current"
  quit 1
end

let worst = 0
foreach case 1 2 3 4
  let tail = -i(vcomp$case)
  if $case = 1 or $case = 3
    let reference = reference_fast
  else
    let reference = reference_slow
  end
  if $case lt 3
    let origin = released
  else
    let origin = powered
  end
  let outside = abs(tail - reference) gt 0.02 * reference
  let last_outside = vecmax(time * outside)
  let settle = (last_outside - origin) * 1e9
  if settle lt 0
    let settle = 0
  end
  let final = tail[length(tail) - 1]
  echo "case $case tail_ua = $&final settle_ns = $&settle"
  if settle gt worst
    let worst = settle
  end
end

echo "settle_ns = $&worst"
.endc
.end
