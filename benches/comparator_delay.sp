* comparator_delay: RADEL comparator decision time, fast mode
* ==============================================================================
* comparator_delay.sp  comparator decision time at 1 mV
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param period = 260.4n
.param half   = {period/2}
.param start  = 600n
.param step   = {start + 3*period}
.param large  = 50m
.param small  = 1m

* ------------------------------------------------------------------------------
* Comparator with its bias, DAC-like source and buffer loads
* ------------------------------------------------------------------------------
.subckt delay_case clkc trk mode pd outp outn vdda vddd vss cm=0.6 sign=1
vsrcp srcp vss pwl(0 {cm - sign*large/2} {step} {cm - sign*large/2} {step + 1n} {cm + sign*small/2})
vsrcn srcn vss pwl(0 {cm + sign*large/2} {step} {cm + sign*large/2} {step + 1n} {cm - sign*small/2})
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xtopp inp vss cap_cmim w=62.6u l=62.6u
xtopn inn vss cap_cmim w=62.6u l=62.6u
xbias ibias pd vdda vss bias
xdut inp inn clkc trk ibias mode pd outp outn vdda vss comparator
xloadp bufp outp vddd vss sg13g2_buf_1
xloadn bufn outn vddd vss sg13g2_buf_1
.ends

xlow_pos  clkc trk mode pd outp1 outn1 vdda vddd 0 delay_case cm=0.6  sign=1
xlow_neg  clkc trk mode pd outp2 outn2 vdda vddd 0 delay_case cm=0.6  sign=-1
xhigh_pos clkc trk mode pd outp3 outn3 vdda vddd 0 delay_case cm=0.72 sign=1
xhigh_neg clkc trk mode pd outp4 outn4 vdda vddd 0 delay_case cm=0.72 sign=-1

* ------------------------------------------------------------------------------
* Supplies and logic drives
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

vpd   pd_src   0 pwl(0 {vddd} 100n {vddd} 101n 0)
vmode mode_src 0 0
vtrk  trk_src  0 pwl(0 0 {start + 5n} 0 {start + 6n} {vddd} {start + 2*period} {vddd} {start + 2*period + 1n} 0)
vclkc clkc_src 0 pulse(0 {vddd} {start + half} 1n 1n {half - 1n} {period})
rpd   pd_src   pd   50
rmode mode_src mode 50
rtrk  trk_src  trk  50
rclkc clkc_src clkc 50

.option method=gear reltol=1e-4 klu
.tran 0.1n {step + half + 40n} 0 0.5n
.save v(clkc) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(vdda) v(vddd)

.control
run

* thresholds and the measured edge
let level_a = v(vdda)[length(v(vdda)) - 1]/2
let level_d = v(vddd)[length(v(vddd)) - 1]/2
let edge = -1
meas tran edge when v(clkc)=$&level_d rise=4
let before = edge - 2n
let failures = 0
if edge < 0
  let failures = failures + 1
end

* each case must hold the opposite decision, then rise on the winning output
let worst = 0
foreach case 1 2 3 4
  if $case = 1 or $case = 3
    set winner = outp$case
    set loser  = outn$case
  else
    set winner = outn$case
    set loser  = outp$case
  end
  let prior = 10
  meas tran prior find v($winner) at=$&before
  let delay = -1
  meas tran delay trig v(clkc) val=$&level_d rise=4 targ v($winner) val=$&level_a rise=1 td=$&edge
  if prior > level_a
    echo "case $case: output already high before the measured decision"
    let failures = failures + 1
  end
  if delay <= 0 or delay > 130n
    echo "case $case: no decision within the half period"
    let failures = failures + 1
  end
  let finish = edge + delay + 5n
  let held = -1
  meas tran held find v($loser) at=$&finish
  if held > level_a or held < 0
    echo "case $case: losing output did not fall"
    let failures = failures + 1
  end
  echo "case $case delay_ns = $&delay"
  if delay*1e9 > worst
    let worst = delay*1e9
  end
end

if failures > 0
  echo "comparator_delay: $&failures failed checks"
  quit 1
end
echo "decision_ns = $&worst"
.endc
.end
