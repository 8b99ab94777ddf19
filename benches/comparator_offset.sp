* comparator_offset: RADEL comparator input offset, fast mode
* ==============================================================================
* comparator_offset.sp  comparator offset by bisection
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing and search range
* ------------------------------------------------------------------------------
.param period = 260.4n
.param half   = {period/2}
.param release = 100n
.param track   = 600n
.param fire    = {track + period}
.param finish  = {fire + half}
.param cm      = 0.6
.param vdiff   = 0

* ------------------------------------------------------------------------------
* Comparator with its bias, DAC-like source and buffer loads
* ------------------------------------------------------------------------------
vsrcp srcp 0 {cm + vdiff/2}
vsrcn srcn 0 {cm - vdiff/2}
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xtopp inp 0 cap_cmim w=62.6u l=62.6u
xtopn inn 0 cap_cmim w=62.6u l=62.6u
xbias ibias pd vdda 0 bias
xdut inp inn clkc trk ibias mode pd outp outn vdda 0 comparator
xloadp bufp outp vddd 0 sg13g2_buf_1
xloadn bufn outn vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Supplies and logic drives
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

vpd   pd_src   0 pwl(0 {vddd} {release} {vddd} {release + 1n} 0)
vmode mode_src 0 0
vtrk  trk_src  0 pwl(0 0 {track} 0 {track + 1n} {vddd} {track + half} {vddd} {track + half + 1n} 0)
vclkc clkc_src 0 pwl(0 0 {fire} 0 {fire + 1n} {vddd})
rpd   pd_src   pd   50
rmode mode_src mode 50
rtrk  trk_src  trk  50
rclkc clkc_src clkc 50

.option method=gear reltol=1e-4 klu
.tran 0.1n {finish} 0 0.5n
.save v(outp) v(outn) v(vdda)

.control
* Each run makes one decision from reset. The range ends must give opposite
* decisions, then twelve halvings leave a 10 uV bracket.
let low = -0.02
let high = 0.02
let failures = 0
let step = 0
while step < 14
  if step = 0
    let probe = low
  else
    if step = 1
      let probe = high
    else
      let probe = (low + high)/2
    end
  end
  alterparam vdiff = $&probe
  reset
  run
  let level = v(vdda)[length(v(vdda)) - 1]/2
  let last = length(v(outp)) - 1
  let positive = v(outp)[last] gt level
  let negative = v(outn)[last] gt level
  if positive = negative
    echo "comparator_offset: no clean decision at $&probe V"
    let failures = failures + 1
  end
  if step = 0 and positive
    echo "comparator_offset: offset below the search range"
    let failures = failures + 1
  end
  if step = 1 and negative
    echo "comparator_offset: offset above the search range"
    let failures = failures + 1
  end
  if step > 1
    if positive
      let high = probe
    else
      let low = probe
    end
  end
  let step = step + 1
end

if failures > 0
  echo "comparator_offset: $&failures failed checks"
  quit 1
end
let offset_mv = (low + high)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
