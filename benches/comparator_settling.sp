* comparator_settling: RADEL preamplifier settling after a full-scale step
* ==============================================================================
* comparator_settling.sp  preamplifier settling in both modes
* ==============================================================================
* Each case tracks for one cycle and holds a full-scale input for the next,
* so the preamplifier is saturated and the latch has fired, then steps to half an LSB of the other
* sign at a CLKC fall, which is the CLK rise of the converter. CLKC stays low
* after the step, so the latch stays in reset and the output reaches its final
* value. The DAC-like source (1 kohm into a 5.9 pF top plate) is slower than
* the array's own time constant, so the figure covers the top plate as well.

* ------------------------------------------------------------------------------
* Timing and levels
* ------------------------------------------------------------------------------
.param fast_period = 260.4n
.param slow_period = 2083.3n
.param start       = 600n
.param full        = {vref}
.param lsb         = {2 * vref / 1024}
.param fast_step   = {start + 2 * fast_period}
.param slow_step   = {start + 2 * slow_period}
.param t_end       = {slow_step + 2u}

* ------------------------------------------------------------------------------
* One comparator a case, each with its bias and its own clock
* ------------------------------------------------------------------------------
.subckt settle_source inp inn vss cm=0.6 sign=1 step=1u
vsrcp srcp vss pwl(0 {cm + sign*full/2} {step} {cm + sign*full/2} {step + 1n} {cm - sign*lsb/4})
vsrcn srcn vss pwl(0 {cm - sign*full/2} {step} {cm - sign*full/2} {step + 1n} {cm + sign*lsb/4})
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xtopp inp vss cap_cmim w=62.6u l=62.6u
xtopn inn vss cap_cmim w=62.6u l=62.6u
.ends

* CLKC fires in the middle of both cycles and falls for good at the step.
.subckt settle_clock clkc trk vss period=1u
vclkc clkc_src vss pwl(0 0
+ {start + period/2} 0 {start + period/2 + 1n} {vddd} {start + period} {vddd} {start + period + 1n} 0
+ {start + 3*period/2} 0 {start + 3*period/2 + 1n} {vddd} {start + 2*period} {vddd} {start + 2*period + 1n} 0)
vtrk trk_src vss pwl(0 0 {start + 5n} 0 {start + 6n} {vddd} {start + period} {vddd} {start + period + 1n} 0)
rclkc clkc_src clkc 50
rtrk  trk_src  trk  50
.ends

xsource_fast_pos inp1 inn1 0 settle_source sign=1  step={fast_step}
xsource_fast_neg inp2 inn2 0 settle_source sign=-1 step={fast_step}
xsource_slow_pos inp3 inn3 0 settle_source sign=1  step={slow_step}
xsource_slow_neg inp4 inn4 0 settle_source sign=-1 step={slow_step}
xclock_fast clkc_fast trk_fast 0 settle_clock period={fast_period}
xclock_slow clkc_slow trk_slow 0 settle_clock period={slow_period}

xbias1 ibias1 pd vdda 0 bias
xbias2 ibias2 pd vdda 0 bias
xbias3 ibias3 pd vdda 0 bias
xbias4 ibias4 pd vdda 0 bias
xdut1 inp1 inn1 clkc_fast trk_fast ibias1 mode_fast pd outp1 outn1 vdda 0 comparator
xdut2 inp2 inn2 clkc_fast trk_fast ibias2 mode_fast pd outp2 outn2 vdda 0 comparator
xdut3 inp3 inn3 clkc_slow trk_slow ibias3 mode_slow pd outp3 outn3 vdda 0 comparator
xdut4 inp4 inn4 clkc_slow trk_slow ibias4 mode_slow pd outp4 outn4 vdda 0 comparator
xloadp1 bufp1 outp1 vddd 0 sg13g2_buf_1
xloadn1 bufn1 outn1 vddd 0 sg13g2_buf_1
xloadp2 bufp2 outp2 vddd 0 sg13g2_buf_1
xloadn2 bufn2 outn2 vddd 0 sg13g2_buf_1
xloadp3 bufp3 outp3 vddd 0 sg13g2_buf_1
xloadn3 bufn3 outn3 vddd 0 sg13g2_buf_1
xloadp4 bufp4 outp4 vddd 0 sg13g2_buf_1
xloadn4 bufn4 outn4 vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Supplies and logic drives
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd       pd_src        0 pwl(0 {vddd} 100n {vddd} 101n 0)
vmode_fast mode_fast_src 0 0
vmode_slow mode_slow_src 0 {vddd}
rpd        pd_src        pd        50
rmode_fast mode_fast_src mode_fast 50
rmode_slow mode_slow_src mode_slow 50

.csparam fast_step = {fast_step}
.csparam slow_step = {slow_step}
.csparam lsb       = {lsb}

.option method=gear reltol=1e-4
.tran 0.5n {t_end} 0 2n
.save v(xdut1.amp_p) v(xdut1.amp_n) v(xdut2.amp_p) v(xdut2.amp_n)
+ v(xdut3.amp_p) v(xdut3.amp_n) v(xdut4.amp_p) v(xdut4.amp_n)

.control
run
echo "fast_step $&fast_step" > schedule.txt
echo "slow_step $&slow_step" >> schedule.txt
echo "lsb $&lsb" >> schedule.txt
let fast_pos = v(xdut1.amp_p) - v(xdut1.amp_n)
let fast_neg = v(xdut2.amp_p) - v(xdut2.amp_n)
let slow_pos = v(xdut3.amp_p) - v(xdut3.amp_n)
let slow_neg = v(xdut4.amp_p) - v(xdut4.amp_n)
set wr_singlescale
wrdata settling.dat fast_pos fast_neg slow_pos slow_neg
.endc
.end
