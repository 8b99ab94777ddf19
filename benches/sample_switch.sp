* RADEL sampling switch
* ==============================================================================
* sample_switch.sp  Sampling switches on their arrays and in the core
* ==============================================================================

* The on-resistance, tracking and device-voltage figures come from the leaf
* switches. The droop comes from the analog core, so that it sees the core's
* own wiring between each top plate and both inputs.

.include $ROOT/netlist/radel_core.spice
.include $ROOT/build/cells/sample_switch.spice
.include $ROOT/build/cells/cdac.spice
.include $ROOT/benches/include/switch_pairs.spice

* ------------------------------------------------------------------------------
* Cores, held input and next channel
* ------------------------------------------------------------------------------

* Each core tracks and holds as its pair does, in slow mode, and its arrays
* step on the pairs' UP lines. PD stays high, so the bias and comparator are
* off. With them on, the preamplifier's tail turned on after the window had
* opened and took the steered input pair's channel charge from one top plate
* (6.7 mV at ff_hot), which returned in part as the plates converged. That is
* the comparator's input charge, which the converter benches hold, and not the
* leakage that this figure budgets.
vmode  mode_in  0  pwl(0 0 10n {vddd})
rmode  mode_in  mode  50

rheldp     src_hp  held_p  1k
rheldn     src_hn  held_n  1k
xcoreheld  held_p held_n vref mode vddd trk 0
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ held_outp held_outn vdda vddd 0 radel_core

rnextp     src_xp  next_p  1k
rnextn     src_xn  next_n  1k
xcorenext  next_p next_n vref mode vddd trk 0
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ next_outp next_outn vdda vddd 0 radel_core

.save v(xcoreheld.topp) v(xcoreheld.topn) v(xcorenext.topp) v(xcorenext.topn)

.control
* Differential droop over each hold, with the nine array steps taken out.
* A step is read 10 ns before and 30 ns after its edge, where leakage adds
* under 2 % of the droop.
let failures = 0
foreach core held next
  let top_diff = v(xcore{$core}.topp) - v(xcore{$core}.topn)
  let worst = 0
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
    let worst = max(worst, abs(d_finish - d_begin - steps) / lsb)
  end
  let droop_{$core} = worst
end
let droop = max(droop_held, droop_next)

if failures gt 0
  echo "sample_switch: $&failures droop measures failed"
else
  echo "droop_held_lsb = $&droop_held"
  echo "droop_next_lsb = $&droop_next"
  echo "droop_lsb = $&droop"
end
.endc

.end
