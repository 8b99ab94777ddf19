* ==============================================================================
* settling.spice  Preamplifier settling cases of one mode
* ==============================================================================

* Expects period, mode_level, max_step and record from the deck. The
* comparator tracks for 100 ns, then holds a full-scale input for one bit
* period, so the preamplifier is saturated and the latch has fired, and the
* input then steps to half an LSB of the other sign at a CLKC fall, which is
* the CLK rise of the converter. CLKC stays low after the step, so the latch
* stays in reset and the output reaches its final value. The DAC-like source
* (1 kohm into a 5.9 pF top plate) is slower than the array's own time
* constant, so the figure covers the top plate as well.

.param start = 300n
.param step  = {start + 100n + period}
.param t_end = {step + record}
.param full  = {vref}
.param lsb   = {2 * vref / 1024}

* ------------------------------------------------------------------------------
* One comparator a sign, each with its bias
* ------------------------------------------------------------------------------
.subckt settle_source inp inn vss cm=0.6 sign=1
vsrcp srcp vss pwl(0 {cm + sign*full/2} {step} {cm + sign*full/2} {step + 1n} {cm - sign*lsb/4})
vsrcn srcn vss pwl(0 {cm - sign*full/2} {step} {cm - sign*full/2} {step + 1n} {cm + sign*lsb/4})
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xtopp inp vss cap_cmim w=62.6u l=62.6u
xtopn inn vss cap_cmim w=62.6u l=62.6u
.ends

xsource_pos inp1 inn1 0 settle_source sign=1
xsource_neg inp2 inn2 0 settle_source sign=-1
xbias1 ibias1 pd vdda 0 bias
xbias2 ibias2 pd vdda 0 bias
xdut1 inp1 inn1 clkc trk ibias1 mode pd outp1 outn1 vdda 0 comparator
xdut2 inp2 inn2 clkc trk ibias2 mode pd outp2 outn2 vdda 0 comparator
xloadp1 bufp1 outp1 vddd 0 sg13g2_buf_1
xloadn1 bufn1 outn1 vddd 0 sg13g2_buf_1
xloadp2 bufp2 outp2 vddd 0 sg13g2_buf_1
xloadn2 bufn2 outn2 vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Supplies and logic drives
* ------------------------------------------------------------------------------
vdda  vdda     0 {vdd}
vddd  vddd     0 {vddd}
vpd   pd_src   0 pwl(0 {vddd} 100n {vddd} 101n 0)
vmode mode_src 0 {mode_level}
vtrk  trk_src  0 pwl(0 0 {start + 5n} 0 {start + 6n} {vddd} {start + 100n} {vddd} {start + 101n} 0)
vclkc clkc_src 0 pwl(0 0 {step - period/2} 0 {step - period/2 + 1n} {vddd} {step} {vddd} {step + 1n} 0)
rpd   pd_src   pd   50
rmode mode_src mode 50
rtrk  trk_src  trk  50
rclkc clkc_src clkc 50

.csparam step = {step}
.csparam lsb  = {lsb}

.option method=gear reltol=1e-4 klu
.tran 0.5n {t_end} 0 {max_step}
.save v(xdut1.amp_p) v(xdut1.amp_n) v(xdut2.amp_p) v(xdut2.amp_n)

.control
run
echo "step $&step" > schedule.txt
echo "lsb $&lsb" >> schedule.txt
let positive = v(xdut1.amp_p) - v(xdut1.amp_n)
let negative = v(xdut2.amp_p) - v(xdut2.amp_n)
set wr_singlescale
wrdata settling.dat positive negative
.endc
