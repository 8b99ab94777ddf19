* model_noise: RADEL comparator input-referred noise in both modes
* ==============================================================================
* noise.sp  comparator noise estimate over the latch window
* ==============================================================================

* ngspice has no periodic noise analysis, so this is an estimate from .noise,
* made as in comparator_noise.sp: the preamplifier share at its own operating
* point, plus the share of a replica of the latch input pair held at its bias
* at the start of evaluation, referred through the preamplifier gain. Both are
* integrated up to 1/(2 tw), tw being the latch window of that mode, which the
* wrapping script passes as window_fast and window_slow from the decision run.

.param cm = 0.6

* ------------------------------------------------------------------------------
* Comparator and bias, tracking over, latch in reset
* ------------------------------------------------------------------------------

vinp inp 0 dc {cm} ac 1
vinn inn 0 dc {cm}
xbias ibias pd vdda 0 bias
xdut inp inn clkc trk ibias mode pd outp outn vdda 0 comparator
xloadp bufp outp vddd 0 sg13g2_buf_1
xloadn bufn outn vddd 0 sg13g2_buf_1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmode mode_src 0 0
vpd   pd_src   0 0
vtrk  trk_src  0 0
vclkc clkc_src 0 0
rmode mode_src mode 50
rpd   pd_src   pd   50
rtrk  trk_src  trk  50
rclkc clkc_src clkc 50

* ------------------------------------------------------------------------------
* Latch input pair replica at the start of evaluation
* ------------------------------------------------------------------------------
* Sizes equal those of the latch pair and latch tail in the comparator cell.
* Ideal 1 H chokes hold the drains at VDDA for DC and leave them open for the
* noise, and their impedance cancels from the input-referred density.

vgatep gatep 0 dc 0 ac 1
vgaten gaten 0 dc 0
lloadp vdda drainp 1
lloadn vdda drainn 1
xpairp drainp gatep common 0 sg13_lv_nmos w=4u l=0.2u ng=2
xpairn drainn gaten common 0 sg13_lv_nmos w=4u l=0.2u ng=2
xtail  common vddd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

.csparam logic       = {vddd}
.csparam band_fast   = {1 / (2 * window_fast)}
.csparam band_slow   = {1 / (2 * window_slow)}

.control
foreach slow 0 1
  foreach common 0.6 0.72
    alterparam cm = $common
    reset
    if $slow = 1
      alter vmode dc = $&logic
      let band = band_slow
    else
      alter vmode dc = 0
      let band = band_fast
    end
    op
    let gate_bias = v(xdut.amp_p)
    alter vgatep dc = $&gate_bias
    alter vgaten dc = $&gate_bias
    ac lin 1 1k 1k
    let gain = mag(v(xdut.amp_p) - v(xdut.amp_n))
    set gain = "$&gain"
    set band = "$&band"
    noise v(xdut.amp_p, xdut.amp_n) vinp dec 20 10 $band
    let preamp = onoise_total / $gain
    set preamp = "$&preamp"
    noise v(drainp, drainn) vgatep dec 20 10 $band
    let latch = inoise_total / $gain
    set latch = "$&latch"
    echo "noise $slow $common $gain $preamp $latch"
  end
end
.endc
.end
