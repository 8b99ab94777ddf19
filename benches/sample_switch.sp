* RADEL sampling switch in the analog core
* ==============================================================================
* sample_switch.sp  Tracking and hold droop of the drawn core
* ==============================================================================

* The on-resistance and device-voltage figures come from the leaf switches
* (sample_switch_leaf.sp). Tracking and droop come from the analog core, so
* that they see the core's own top-plate load and its wiring between each
* top plate and both inputs.

.include $ROOT/netlist/radel_core.spice
.include $ROOT/benches/include/switch_timing.spice

* ------------------------------------------------------------------------------
* Core, next channel at the other end of the range during each hold
* ------------------------------------------------------------------------------

* The core tracks and holds in slow mode while its arrays step as in a
* full-scale conversion. PD stays high, so the bias and comparator are off.
* With them on, the preamplifier's tail turned on after the droop window had
* opened and took the steered input pair's channel charge from one top plate
* (6.7 mV at ff_hot), which returned in part as the plates converged. That is
* the comparator's input charge, which the converter benches hold. From the
* second cycle on, the droop rate was the same either way.
* A second core with its input held read the same droop within 0.2 % at
* ff_hot, with and without 1.08 V, because the main switch and its dummy only
* swap inputs. It was left out, as the deck then took 202 CPU-seconds at
* ff_hot against 55.
vmode  mode_in  0  pwl(0 0 10n {vddd})
rmode  mode_in  mode  50

rinp   src_xp  inp  1k
rinn   src_xn  inn  1k
xcore  inp inn vref mode vddd trk 0
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ outp outn vdda vddd 0 radel_core

.save v(src_xp) v(src_xn) v(xcore.topp) v(xcore.topn)

.control
run

* differential tracking error just before TRK falls
let failures = 0
let t_track1 = t_h1 - 1e-9
let t_track2 = t_h2 - 1e-9
let track = v(xcore.topp) - v(xcore.topn) - v(src_xp) + v(src_xn)
let track_up = 99
let track_down = 99
meas tran track_up find track at=$&t_track1
meas tran track_down find track at=$&t_track2
if track_up eq 99 or track_down eq 99
  let failures = failures + 1
end
let track_err = max(abs(track_up), abs(track_down)) / lsb

* Differential droop over each hold, with the nine array steps taken out.
* A step is read 10 ns before and 30 ns after its edge, where leakage adds
* under 2 % of the droop.
let top_diff = v(xcore.topp) - v(xcore.topn)
let droop = 0
foreach hold 1 2
  let t_begin = t_h{$hold} + 50e-9
  let t_finish = t_r{$hold} - 10e-9
  let d_begin = 99
  let d_finish = 99
  meas tran d_begin find top_diff at=$&t_begin
  meas tran d_finish find top_diff at=$&t_finish
  if d_begin eq 99 or d_finish eq 99
    let failures = failures + 1
  end
  let steps = 0
  let bit = 1
  while bit le 9
    let t_before = t_h{$hold} + bit * t_slow - 10e-9
    let t_after = t_h{$hold} + bit * t_slow + 30e-9
    let d_before = 99
    let d_after = 99
    meas tran d_before find top_diff at=$&t_before
    meas tran d_after find top_diff at=$&t_after
    if d_before eq 99 or d_after eq 99
      let failures = failures + 1
    end
    let steps = steps + d_after - d_before
    let bit = bit + 1
  end
  let droop = max(droop, abs(d_finish - d_begin - steps) / lsb)
end

if failures gt 0
  echo "sample_switch: $&failures measures failed"
else
  echo "track_err_lsb = $&track_err"
  echo "droop_lsb = $&droop"
end
.endc

.end
