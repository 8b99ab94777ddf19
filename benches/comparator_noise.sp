* comparator_noise: RADEL comparator input-referred noise, slow mode
* ==============================================================================
* comparator_noise.sp  comparator noise estimate over the latch window
* ==============================================================================
* ngspice has no periodic noise analysis, so this is an estimate from .noise.
* The preamplifier is analysed at its own operating point with the latch in
* reset. The StrongARM input pair is a replica held at its bias at the start of
* evaluation, because .noise at any DC point of the real latch sees it either
* in reset or latched and adds nothing.
*
* The latch integrates its input for the window from the turn-on of its tail
* (tail node 50 mV down) until a latch output has fallen by one PMOS threshold
* (0.3 V), after which regeneration sets the decision. A white current
* integrated over a window tw has the noise of a brick-wall band of 1/(2 tw),
* so both shares are integrated from 10 Hz up to that band. The preamplifier
* pole sits well below the band, so the preamplifier share is its whole output
* noise. The window is measured once, at 0.6 V input common mode, and the
* larger total of the two common-mode ends (0.6 and 0.72 V) is printed.
*
* The preamplifier gain is printed in both modes at both ends, and every
* figure is printed whatever the gain, so the preamp_gain rows judge it. Below
* a gain of 5 the noise figures no longer describe the design point: the latch
* share is referred through that small gain and grows as the gain falls, and
* the preamplifier share is taken at an operating point where the pair has left
* saturation, so noise_uv then only says how far the comparator has degraded.

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param cm     = 0.6
.param period = 2083.3n
.param half   = {period/2}

* ------------------------------------------------------------------------------
* Comparator and bias, slow mode, tracking over
* ------------------------------------------------------------------------------
vinp inp 0 dc {cm} ac 1
vinn inn 0 dc {cm}
xbias ibias pd vdda 0 bias
xdut inp inn clkc trk ibias mode pd outp outn vdda 0 comparator
xloadp bufp outp vddd 0 sg13g2_buf_1
xloadn bufn outn vddd 0 sg13g2_buf_1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmode mode_src 0 {vddd}
vpd   pd_src   0 0
vtrk  trk_src  0 0
vclkc clkc_src 0 pulse(0 {vddd} {half} 1n 1n {half - 1n} {period})
rmode mode_src mode 50
rpd   pd_src   pd   50
rtrk  trk_src  trk  50
rclkc clkc_src clkc 50

* ------------------------------------------------------------------------------
* Latch input pair replica at the start of evaluation
* ------------------------------------------------------------------------------
* Sizes equal those of the latch pair and latch tail in the comparator cell.
* Ideal 1 H chokes hold the drains at VDDA for DC and leave them open for the
* noise. Their impedance cancels from the input-referred density. The gates
* start at 0 V, so the replica draws nothing through the chokes in the
* transient, and each noise run sets them to the preamplifier output level.
vgatep gatep 0 dc 0 ac 1
vgaten gaten 0 dc 0
lloadp vdda drainp 1
lloadn vdda drainn 1
xpairp drainp gatep common 0 sg13_lv_nmos w=4u l=0.2u ng=2
xpairn drainn gaten common 0 sg13_lv_nmos w=4u l=0.2u ng=2
xtail  common vddd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

.option method=gear reltol=1e-4

.control
* latch window from one slow-mode decision
tran 0.02n 1.2u 0 0.5n
let level_a = v(vdda)[length(v(vdda)) - 1]
let level_d = v(vddd)[length(v(vddd)) - 1]/2
let threshold = level_a - 0.3
let edge = -1
meas tran edge when v(clkc)=$&level_d rise=1
let before = edge - 5n
let rest = -1
meas tran rest find v(xdut.latch_tail) at=$&before
let tail_on = rest - 0.05
let start = -1
meas tran start when v(xdut.latch_tail)=$&tail_on fall=1 td=$&before
let fall_p = 1
let fall_n = 1
meas tran fall_p when v(xdut.latch_p)=$&threshold fall=1 td=$&before
meas tran fall_n when v(xdut.latch_n)=$&threshold fall=1 td=$&before
let window = fall_p
if fall_n < window
  let window = fall_n
end
let window = window - start
if edge < 0 or start < 0 or window <= 0 or window > 100n
  echo "comparator_noise: latch window not found"
  quit 1
end
let band = 1/(2*window)
let window_ns = window*1e9
echo "latch_window_ns = $&window_ns"

* gain in both modes, noise in slow mode, at each end of the common-mode range
set band = "$&band"
set worst_preamp = 0
set worst_latch = 0
set worst_total = 0
foreach slow 0 1
  foreach common 0.6 0.72
    set mode = fast
    if $slow = 1
      set mode = slow
    end
    set end = high
    if $common < 0.65
      set end = low
    end
    alterparam cm = $common
    reset
    if $slow = 0
      alter vmode dc = 0
    end
    op
    let gate_bias = v(xdut.amp_p)
    alter vgatep dc = $&gate_bias
    alter vgaten dc = $&gate_bias
    ac lin 1 1k 1k
    let gain = mag(v(xdut.amp_p) - v(xdut.amp_n))
    set gain = "$&gain"
    echo "gain_{$mode}_{$end} = $gain"
    if $slow = 1
      noise v(xdut.amp_p, xdut.amp_n) vinp dec 40 10 $band
      let preamp = onoise_total/$gain
      set preamp = "$&preamp"
      noise v(drainp, drainn) vgatep dec 40 10 $band
      let latch = inoise_total/$gain
      set latch = "$&latch"
      let total = sqrt($preamp^2 + $latch^2)
      echo "cm $common preamp $preamp latch $latch"
      if total > $worst_total
        set worst_total = "$&total"
        set worst_preamp = $preamp
        set worst_latch = $latch
      end
    end
  end
end

let preamp_uv = $worst_preamp*1e6
let latch_uv = $worst_latch*1e6
let total_uv = $worst_total*1e6
echo "noise_preamp_uv = $&preamp_uv"
echo "noise_latch_uv = $&latch_uv"
echo "noise_uv = $&total_uv"
.endc
.end
