* model_decision: RADEL comparator decision time against input
* ==============================================================================
* decision.sp  comparator decision time against input
* ==============================================================================

* Expects mode, period, decisions and window_decision from the wrapping
* script, and the input sources vsrcp and vsrcn, whose levels change 2 ns
* after each CLKC fall. Decision n is made in clock cycle n + 2. Each
* decision is printed with the output that ended high and the time from the
* CLKC rise to that output crossing VDDA/2, or -1 where it did not rise.

.param half  = {period / 2}
.param start = 600n

* ------------------------------------------------------------------------------
* Comparator with its bias, DAC-like source and buffer loads
* ------------------------------------------------------------------------------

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
.csparam decisions  = {decisions}
.csparam window_decision = {window_decision}

* With a 20 ns or a 10 ns step limit single runs at ss_cold and ff_hot
* stopped with "timestep too small" at an input step, so the limit is 5 ns.
.option method=gear reltol=1e-4 klu
.tran 1n {start + (decisions + 3) * period} 0 5n
.save v(clkc) v(outp) v(outn) v(xdut.latch_tail) v(xdut.latch_p) v(xdut.latch_n)

.control
run
let level_a = vdda_level / 2
let level_d = vddd_level / 2

let index = 0
while index < decisions
  let rise = start + (index + 2.5) * period
  let before = rise - 3n
  let fall = start + (index + 3) * period - 3n
  let high_p = -1
  let high_n = -1
  let was_p = -1
  let was_n = -1
  meas tran high_p find v(outp) at=$&fall
  meas tran high_n find v(outn) at=$&fall
  meas tran was_p find v(outp) at=$&before
  meas tran was_n find v(outn) at=$&before
  let delay = -1
  if (high_p > level_a) and (high_n < level_a) and (was_p < level_a)
    meas tran delay trig v(clkc) val=$&level_d rise=1 td=$&before targ v(outp) val=$&level_a rise=1 td=$&before
    echo "decision $&index high $&delay"
  else
    if (high_n > level_a) and (high_p < level_a) and (was_n < level_a)
      meas tran delay trig v(clkc) val=$&level_d rise=1 td=$&before targ v(outn) val=$&level_a rise=1 td=$&before
      echo "decision $&index low $&delay"
    else
      if (high_p > level_a) and (high_n < level_a)
        echo "decision $&index high -1"
      else
        if (high_n > level_a) and (high_p < level_a)
          echo "decision $&index low -1"
        else
          echo "decision $&index none -1"
        end
      end
    end
  end

  * latch window, from the tail turning on to a latch node one PMOS
  * threshold down, for the noise estimate
  if index = window_decision
    let rest = -1
    let start_latch = -1
    let fall_p = -1
    let fall_n = -1
    meas tran rest find v(xdut.latch_tail) at=$&before
    let tail_on = rest - 0.05
    let latch_level = vdda_level - 0.3
    meas tran start_latch when v(xdut.latch_tail)=$&tail_on fall=1 td=$&before
    meas tran fall_p when v(xdut.latch_p)=$&latch_level fall=1 td=$&before
    meas tran fall_n when v(xdut.latch_n)=$&latch_level fall=1 td=$&before
    let window = -1
    if (start_latch > 0) and (fall_p > 0) and (fall_n > 0)
      let window = min(fall_p, fall_n) - start_latch
    end
    echo "window $&window"
  end
  let index = index + 1
end
.endc
.end
