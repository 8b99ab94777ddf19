* tail_delay: RADEL preamplifier tail enable after the sampling switch opens
* ==============================================================================
* tail_delay.sp  tail enable delay after the switch opens
* ==============================================================================
* A switch is taken as open when its gate-to-VOUT voltage falls through the
* main device's threshold, and the tail as enabled when the tail switch gate
* (ENABLE, and ENABLE_FAST in fast mode) rises through its own threshold. Both
* thresholds are the PSP model's vth at the run's corner, read from replica
* devices of the same size biased as the real ones are at that instant. The
* replica of the main switch has its source and drain at the held input and
* its bulk at VSS. The replica of the tail switch has source and bulk at VSS,
* where the tail mirror holds its source while the tail is off.
*
* Each switch holds one end of the range (VINP at 1.05 V, VINN at 0.15 V), and
* the later of the two openings counts. The gate of the main switch (net G of
* sample_switch) is the one inner net of the switch and the array that the
* bench reads, so it must keep that name when the switch is drawn.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* TRK rises on a CLK rise one period after PD falls and falls on the CLK rise
* two periods later, where CLKC falls too. slow selects the MODE state.
.param slow        = 0
.param fast_period = 260.4n
.param slow_period = 2083.3n
.param period      = {fast_period + slow*(slow_period - fast_period)}
.param half        = {period/2}
.param release     = 400n
.param track       = {release + 100n + period}
.param hold        = {track + 2*period}
.param high        = 1.05
.param low         = 0.15

* ------------------------------------------------------------------------------
* Converter front end, as in the assembly
* ------------------------------------------------------------------------------
rinp  inp_src vinp 1k
rinn  inn_src vinn 1k
rref  vref_src vref 10

xswp  vinp vinn topp trk vdda 0 sample_switch
xswn  vinn vinp topn trk vdda 0 sample_switch
xdacp topp 0 0 0 0 0 0 0 0 0 0 0 vref vddd 0 cdac
xdacn topn 0 0 0 0 0 0 0 0 0 0 0 vref vddd 0 cdac

xcomp topp topn clkc trk ibias mode pd outp outn vdda 0 comparator
xbias ibias pd vdda 0 bias
xloadp bufp outp vddd 0 sg13g2_buf_1
xloadn bufn outn vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Supplies, inputs and logic drives
* ------------------------------------------------------------------------------
* The supplies and inputs ramp up with PD high, as a chip powers up.
vdda  vdda     0 pwl(0 0 200n {vdd})
vddd  vddd     0 pwl(0 0 200n {vddd})
vref  vref_src 0 pwl(0 0 200n {vref})
vinp  inp_src  0 pwl(0 0 200n {high})
vinn  inn_src  0 pwl(0 0 200n {low})

vpd   pd_src   0 pwl(0 0 200n {vddd} {release} {vddd} {release + 1n} 0)
vmode mode_src 0 pwl(0 0 200n {slow*vddd})
vtrk  trk_src  0 pwl(0 0 {track} 0 {track + 1n} {vddd} {hold} {vddd} {hold + 1n} 0)
vclkc clkc_src 0 pulse(0 {vddd} {track - half} 1n 1n {half - 1n} {period})
rpd   pd_src   pd   50
rmode mode_src mode 50
rtrk  trk_src  trk  50
rclkc clkc_src clkc 50

* ------------------------------------------------------------------------------
* Threshold replicas
* ------------------------------------------------------------------------------
* Sizes of the main switch MS and the tail switch M3
vsh   rep_sh 0 {high}
vgh   rep_gh 0 {high + 0.6}
xreph rep_sh rep_gh rep_sh 0 sg13_lv_nmos w=11u l=0.13u ng=4
vsl   rep_sl 0 {low}
vgl   rep_gl 0 {low + 0.6}
xrepl rep_sl rep_gl rep_sl 0 sg13_lv_nmos w=11u l=0.13u ng=4
vgt   rep_gt 0 0.6
xrept 0 rep_gt 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.csparam fast_hold = {release + 100n + 3*fast_period}
.csparam slow_hold = {release + 100n + 3*slow_period}

.option method=gear reltol=1e-4
.save v(vddd) v(trk) v(topp) v(topn) v(xswp.g) v(xswn.g)
+ v(xcomp.enable) v(xcomp.enable_fast)

.control
op
let vth_high = @n.xreph.nsg13_lv_nmos[vth]
let vth_low  = @n.xrepl.nsg13_lv_nmos[vth]
let vth_tail = @n.xrept.nsg13_lv_nmos[vth]
set vth_high = "$&vth_high"
set vth_low  = "$&vth_low"
set vth_tail = "$&vth_tail"
set fast_hold = "$&fast_hold"
set slow_hold = "$&slow_hold"
echo "vth_switch_high_v = $vth_high"
echo "vth_switch_low_v = $vth_low"
echo "vth_tail_v = $vth_tail"
if vth_high lt 0.1 or vth_high gt 0.9 or vth_low lt 0.1 or vth_low gt 0.9 or vth_tail lt 0.1 or vth_tail gt 0.9
  echo "tail_delay: replica thresholds out of range"
  quit 1
end

* one run in each MODE state, values kept in variables across the plots
set failures = 0
set worst = 1e9
foreach slow 0 1
  if $slow = 1
    set case = slow
    set hold = $slow_hold
  else
    set case = fast
    set hold = $fast_hold
  end
  alterparam slow = $slow
  reset
  let finish = $hold + 60n
  tran 0.05n $&finish 0 2n

  let level_d = v(vddd)[length(v(vddd)) - 1]/2
  let falling = -1
  meas tran falling when v(trk)=$&level_d fall=1 td=$hold
  let check_at = $hold + 50n

* last opening of each switch, still open at the check instant
  let open_p = -1
  let open_n = -1
  let overdrive_p = v(xswp.g) - v(topp) - $vth_high
  let overdrive_n = v(xswn.g) - v(topn) - $vth_low
  meas tran open_p when overdrive_p=0 fall=last
  meas tran open_n when overdrive_n=0 fall=last
  let left_p = 1
  let left_n = 1
  meas tran left_p find overdrive_p at=$&check_at
  meas tran left_n find overdrive_n at=$&check_at
  if open_p lt $hold or open_n lt $hold or left_p ge 0 or left_n ge 0
    echo "tail_delay: a $case switch did not open"
    set failures = 1
  end
  let opened = open_p
  if open_n gt opened
    let opened = open_n
  end

* first tail enable after the hold edge
  let enabled = -1
  meas tran enabled when v(xcomp.enable)=$vth_tail rise=1 td=$hold
  if $slow = 0
    let enabled_fast = -1
    meas tran enabled_fast when v(xcomp.enable_fast)=$vth_tail rise=1 td=$hold
    if enabled_fast lt $hold
      let enabled = -1
    end
    if enabled_fast lt enabled
      let enabled = enabled_fast
    end
  end
  if falling lt $hold or enabled lt $hold or enabled gt check_at
    echo "tail_delay: no $case tail enable within 50 ns of the hold edge"
    set failures = 1
  end

  let switch_ns = (opened - falling)*1e9
  let delay = (enabled - opened)*1e9
  echo "switch_open_{$case}_ns = $&switch_ns"
  echo "delay_{$case}_ns = $&delay"
  if delay lt $worst
    set worst = "$&delay"
  end
end

if $failures > 0
  echo "tail_delay: failed checks"
  quit 1
end
echo "delay_ns = $worst"
.endc
.end
