* RADEL analog core, known capacitance
* ==============================================================================
* core_check.sp  Core bench method against a known top-plate capacitor
* ==============================================================================

* The core's leaves as netlist/radel_core.spice wires them, with a known
* capacitor added on TOPP. The deck runs twice, bare and with 50 fF, and
* prints each run as a case of the core bench's lines; scripts/core.tcl
* check must find Cp of P grown by 50 fF and Cp of N unchanged.

.param t_wake   = 0.5u
.param t_first  = 2.5u
.param t_period = {1 / 3.84e6}
.param extra    = 0

.include $ROOT/benches/include/core_drive.spice

* ------------------------------------------------------------------------------
* Core with the known capacitor
* ------------------------------------------------------------------------------

.subckt core_known VINP VINN VREF MODE PD TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ OUTP OUTN VDDA VDDD VSS
xswitchp VINP VINN TOPP TRK VDDA VSS sample_switch
xswitchn VINN VINP TOPN TRK VDDA VSS sample_switch
xdacp TOPP UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0 UPN8 UPN7 VREF VDDD VSS cdac
xdacn TOPN UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 UPP8 UPP7 VREF VDDD VSS cdac
xcomparator TOPP TOPN CLKC TRK IBIAS MODE PD OUTP OUTN VDDA VSS comparator
xbias IBIAS PD VDDA VSS bias
cknown TOPP VSS {extra}
.ends core_known

xcore VINP VINN VREF MODE PD TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ OUTP OUTN VDDA VDDD 0 core_known

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4
.save v(xcore.topp) v(xcore.topn) v(vref) v(heldp) v(heldn)

.control
set failed = 0
foreach extra 0 50e-15
  alterparam extra = $extra
  reset
  tran 0.05n $&t_finish 0 2n
  if $extra eq 0
    echo "case bare $extra"
  else
    echo "case known $extra"
  end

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
      set failed = 1
    end
    let charge_p = (p1 - p0) * 1p
    let charge_n = (n1 - n0) * 1p
    echo "held $step $&charge_p $&charge_n $&level"
  end

  * Lines "sample CONVERSION CYCLE TOPP TOPN VREF"
  foreach conversion 0 1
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
        set failed = 1
      end
      echo "sample $conversion $cycle $&top_p $&top_n $&level"
    end
  end

end

if $failed eq 1
  echo "core_check: a measure failed"
  quit 1
end
.endc

.end
