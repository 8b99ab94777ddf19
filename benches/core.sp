* RADEL analog core
* ==============================================================================
* core.sp  Capacitor steps, full scale, Cp and Ct of the core
* ==============================================================================

* The deck prints the charge that each input gives while the switches hold
* the top plates and every UPN or UPP line steps, and the top plates just
* before every decision of four conversions; scripts/core.tcl turns them into
* figures. The two full-scale conversions give Cp, Ct and the full-scale
* shortfall. The capacitor weights come from the two conversions that start
* half an LSB either side of zero, which take the path of the codes at
* midscale. At full scale a plate near 1.05 V carries about 130 fF more of
* the comparator's input than one near 0.15 V, which bends the transfer
* smoothly but moves no code threshold. A plate is read 3 ns before CLKC
* rises, with the preamplifier on and the latch in reset, as the comparator
* sees it.

.param t_wake   = 0.5u
.param t_first  = 2.5u
.param t_period = {1 / 3.84e6}

.include $ROOT/netlist/radel_core.spice
.include $ROOT/benches/include/core_drive.spice

xcore VINP VINN VREF MODE PD TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ OUTP OUTN VDDA VDDD 0 radel_core

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4
.tran 0.05n {t_end} 0 2n
.save v(xcore.topp) v(xcore.topn) v(vref) v(heldp) v(heldn)

.control
set numdgt = 9
run
let failures = 0

* Lines "held STEP P N VREF", the charge in coulombs that each input gives
* when every UPN line rises (0) and falls (1), then every UPP line (2, 3)
foreach step 0 1 2 3
  let before = t_held + $step * t_spread - 3n
  let after = t_held + ($step + 1) * t_spread - 5n
  let p0 = -1e3
  let p1 = -1e3
  let n0 = -1e3
  let n1 = -1e3
  let level = -1
  meas tran p0 find v(heldp) at=$&before
  meas tran p1 find v(heldp) at=$&after
  meas tran n0 find v(heldn) at=$&before
  meas tran n1 find v(heldn) at=$&after
  meas tran level find v(vref) at=$&after
  if p0 eq -1e3 or p1 eq -1e3 or n0 eq -1e3 or n1 eq -1e3 or level lt 0
    echo "core: held-plate measure failed in step $step"
    let failures = failures + 1
  end
  let charge_p = (p1 - p0) * 1p
  let charge_n = (n1 - n0) * 1p
  echo "held $step $&charge_p $&charge_n $&level"
end

* Lines "sample CONVERSION CYCLE TOPP TOPN VREF"
foreach conversion 0 1 2 3
  let start = t_first + $conversion * 12 * t_period
  foreach cycle 2 3 4 5 6 7 8 9 10 11
    let instant = start + $cycle * t_period + t_period / 2 - 3n
    let top_p = -1
    let top_n = -1
    let level = -1
    meas tran top_p find v(xcore.topp) at=$&instant
    meas tran top_n find v(xcore.topn) at=$&instant
    meas tran level find v(vref) at=$&instant
    if top_p lt 0 or top_n lt 0 or level lt 0
      echo "core: top-plate measure failed in conversion $conversion cycle $cycle"
      let failures = failures + 1
    end
    echo "sample $conversion $cycle $&top_p $&top_n $&level"
  end
end

if failures gt 0
  echo "core: $&failures failed measures"
  quit 1
end
.endc

.end
