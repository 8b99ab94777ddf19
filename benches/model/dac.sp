* model_dac: RADEL DAC capacitors
* ==============================================================================
* dac.sp  bit capacitors of both arrays
* ==============================================================================

* Each top plate is held at 0.6 V by a source, and the current of that source
* at 1 MHz gives the capacitance that a 1 V AC signal sees. A bit is measured
* with its own bottom plate alone on VREF and the AC on that side's VREF. Cp
* comes from the core bench (benches/core.sp), where no source holds the top
* plate.

.param cm = 0.6

* ------------------------------------------------------------------------------
* Arrays, switches and comparator in the hold state
* ------------------------------------------------------------------------------

vtopp topp 0 dc {cm} ac 0
vtopn topn 0 dc {cm} ac 0

vinp srcp 0 {cm}
vinn srcn 0 {cm}
rinp  srcp inp  1k
rinn  srcn inn  1k
rinpx srcn inpx 1k
rinnx srcp innx 1k
xswitchp inp inpx topp trk vdda 0 sample_switch
xswitchn inn innx topn trk vdda 0 sample_switch

xdacp topp up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 vrefp vddd 0 cdac
xdacn topn up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 vrefn vddd 0 cdac

xbias ibias pd vdda 0 bias
xdut topp topn clkc trk ibias mode pd outp outn vdda 0 comparator
xloadp bufp outp vddd 0 sg13g2_buf_1
xloadn bufn outn vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Supplies, reference and logic levels
* ------------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_src vrefp_in 0 dc {vref} ac 0
vrefn_src vrefn_in 0 dc {vref} ac 0
rrefp vrefp_in vrefp 10
rrefn vrefn_in vrefn 10

vtrk  trk_src  0 0
vclkc clkc_src 0 0
vpd   pd_src   0 0
vmode mode_src 0 0
rtrk  trk_src  trk  50
rclkc clkc_src clkc 50
rpd   pd_src   pd   50
rmode mode_src mode 50

vup8 up8_src 0 0
vup7 up7_src 0 0
vup6 up6_src 0 0
vup5 up5_src 0 0
vup4 up4_src 0 0
vup3 up3_src 0 0
vup2 up2_src 0 0
vup1 up1_src 0 0
vup0 up0_src 0 0
vdn8 dn8_src 0 0
vdn7 dn7_src 0 0
rup8 up8_src up8 50
rup7 up7_src up7 50
rup6 up6_src up6 50
rup5 up5_src up5 50
rup4 up4_src up4 50
rup3 up3_src up3 50
rup2 up2_src up2 50
rup1 up1_src up1 50
rup0 up0_src up0 50
rdn8 dn8_src dn8 50
rdn7 dn7_src dn7 50

.csparam logic = {vddd}

.control
* One capacitor a case. UP raises a VSS half or a plain bit onto VREF, DN low
* leaves a VREF half on VREF, so each case leaves one bottom plate on VREF.
alter vrefp_src ac = 1
alter vrefn_src ac = 1
* Cases 70 and 80 are the VSS halves of capacitors 7 and 8, 71 and 81 their
* VREF halves.
foreach case 0 1 2 3 4 5 6 70 71 80 81
  foreach line up8 up7 up6 up5 up4 up3 up2 up1 up0
    alter v{$line} dc = 0
  end
  alter vdn8 dc = $&logic
  alter vdn7 dc = $&logic
  if $case < 10
    alter vup{$case} dc = $&logic
  end
  if $case = 70
    alter vup7 dc = $&logic
  end
  if $case = 71
    alter vdn7 dc = 0
  end
  if $case = 80
    alter vup8 dc = $&logic
  end
  if $case = 81
    alter vdn8 dc = 0
  end
  ac lin 1 1e6 1e6
  let cap_p = abs(imag(i(vtopp))) / (2 * pi * 1e6)
  let cap_n = abs(imag(i(vtopn))) / (2 * pi * 1e6)
  echo "cap p $case $&cap_p"
  echo "cap n $case $&cap_n"
  if $case = 0
    set unit_p = "$&cap_p"
    set unit_n = "$&cap_n"
  end
end

* The dummy's bottom plate is the array's own VSS, so it can't be driven
* alone, and an extracted netlist renumbers its device. It is drawn as a
* copy of capacitor 0 and is given that value, which leaves its own
* mismatch in Cp; the model uses only the sum of the two.
echo "cap p dummy $unit_p"
echo "cap n dummy $unit_n"
.endc
.end
