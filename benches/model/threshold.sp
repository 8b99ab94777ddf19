* model_threshold: RADEL comparator threshold at both common-mode ends
* ==============================================================================
* threshold.sp  comparator decision threshold by bisection
* ==============================================================================

* Expects mode and period from the wrapping script. The control loop pauses
* the run just after every CLKC fall, reads the decision that has just ended
* and sets the input of the next one, so one comparator makes every decision
* of the search in a single transient.

.param half  = {period / 2}
.param start = 600n
.param cm    = 0.6

* ------------------------------------------------------------------------------
* Comparator with its bias, DAC-like source and buffer loads
* ------------------------------------------------------------------------------

vsrcp srcp 0 {cm}
vsrcn srcn 0 {cm}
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

vpd   pd_src   0 pwl(0 {vddd} 100n {vddd} 101n 0)
vmode mode_src 0 {mode * vddd}
vtrk  trk_src  0 pwl(0 0 {start + 5n} 0 {start + 6n} {vddd} {start + 2 * period} {vddd}
+                    {start + 2 * period + 1n} 0)
vclkc clkc_src 0 pulse(0 {vddd} {start + half} 1n 1n {half - 1n} {period})
rpd   pd_src   pd   50
rmode mode_src mode 50
rtrk  trk_src  trk  50
rclkc clkc_src clkc 50

.csparam period = {period}
.csparam start  = {start}
.csparam vdda_level = {vdd}
.csparam vddd_level = {vddd}

.option method=gear reltol=1e-4 klu
.save v(outp) v(outn)

.control
let level_a = vdda_level / 2

* Bisection about each end of the common-mode range. A decision that makes
* OUTP high moves the upper end of the bracket down to that input.
let range = 16m
let halvings = 11
let commons = vector(2)
let commons[0] = 0.6
let commons[1] = 0.72
let count = 2 * halvings

let failures = 0
let low = -range
let high = range
let index = 0
let probe = 0
let common = 0.6

* Decision number n is made in clock cycle n + 2, whose CLKC rise is at
* start + (n + 2.5) period. The run pauses 2 ns after the fall before it.
let pause = start + 2 * period + 2n
stop when time > $&pause
let finish = start + (count + 4) * period
tran 1n $&finish 0 20n

while index <= count
  * read the decision that ended at the last CLKC fall
  if index > 0
    let rise = start + (index + 1.5) * period
    let before = rise - 3n
    let fall = start + (index + 2) * period - 3n
    let positive = -1
    let negative = -1
    meas tran positive find v(outp) at=$&fall
    meas tran negative find v(outn) at=$&fall
    let decided_high = (positive gt level_a) and (negative lt level_a)
    let decided_low = (negative gt level_a) and (positive lt level_a)
    if (decided_high = 0) and (decided_low = 0)
      echo "threshold: no clean decision at $&probe V"
      let failures = failures + 1
    end
    let done = index - 1
    if done < count
      if decided_high
        let high = probe
      else
        let low = probe
      end
      if (done = halvings - 1) or (done = count - 1)
        if (low <= -range) or (high >= range)
          echo "threshold: threshold outside +-$&range V"
          let failures = failures + 1
        end
        let found = (low + high) / 2
        echo "threshold $&common $&found"
        let low = -range
        let high = range
      end
    end
  end
  if index = count
    break
  end

  * input of the next decision
  let side = floor(index / halvings)
  let common = commons[side]
  let probe = (low + high) / 2
  let value_p = common + probe / 2
  let value_n = common - probe / 2
  alter vsrcp dc = $&value_p
  alter vsrcn dc = $&value_n

  let index = index + 1
  let pause = start + (index + 2) * period + 2n
  delete all
  stop when time > $&pause
  resume
end

if failures > 0
  echo "threshold: $&failures failed checks"
  quit 1
end
echo "threshold: complete"
.endc
.end
