* model_droop: RADEL sampling switch hold droop at three levels
* ==============================================================================
* droop.sp  top-plate droop over a slow-mode hold
* ==============================================================================

* Each switch tracks its input for two fast cycles and then holds for ten
* slow-mode cycles with every bottom plate at its starting level. The input
* stays at the held level, and the dummy switch sees the other side's input
* of a 0.6 V common mode. The rate is read after the hold-edge kick has settled.

.param t_track = 520n
.param t_hold  = {10 / 480e3}
.param t_begin = {t_track + 1u}
.param t_end   = {t_track + t_hold}

* ------------------------------------------------------------------------------
* Switch, array and comparator input at each level
* ------------------------------------------------------------------------------

* The comparator input and the core's wiring stand in as 30 fF. Without them
* one mismatch sample at ff_hot stopped at the TRK edge with "timestep too
* small".
.subckt droop_case trk vref vdda vddd vss level=0.6
vin  src  vss pwl(0 0 10n {level})
vinx srcx vss pwl(0 0 10n {1.2 - level})
rin  src  in  1k
rinx srcx inx 1k
xswitch in inx top trk vdda vss sample_switch
xdac top vss vss vss vss vss vss vss vss vss vss vss vref vddd vss cdac
xinput top vss cparasitic c=30f
.ends

xlow  trk vref vdda vddd 0 droop_case level=0.15
xmid  trk vref vdda vddd 0 droop_case level=0.6
xhigh trk vref vdda vddd 0 droop_case level=1.05

* ------------------------------------------------------------------------------
* Supplies, reference and track clock
* ------------------------------------------------------------------------------

vdda  vdda   0  pwl(0 0 10n {vdd})
vddd  vddd   0  pwl(0 0 10n {vddd})
vrefs vrefin 0  pwl(0 0 10n {vref})
rref  vrefin vref 10
vtrk  trkin  0  pwl(0 0 20n 0 21n {vddd} {t_track} {vddd} {t_track + 1n} 0)
rtrk  trkin  trk  50

.csparam t_begin = {t_begin}
.csparam t_end   = {t_end}

* The default gmin stops the switch with timestep too small at ss_cold, and a
* 200 ns step limit let the solver run into the TRK edge and stop there in
* one mismatch sample at tt.
.option method=gear reltol=1e-4 gmin=1e-15
.tran 1n {t_end} 0 20n
.save v(xlow.top) v(xmid.top) v(xhigh.top)

.control
run
foreach case low mid high
  let held = -1
  let final = -1
  meas tran held find v(x{$case}.top) at=$&t_begin
  meas tran final find v(x{$case}.top) at=$&t_end
  let rate = (final - held) / (t_end - t_begin)
  echo "droop $case $&held $&rate"
end
.endc
.end
