* ==============================================================================
* record.spice  Writes the strobe record for figures.tcl
* ==============================================================================

* Expects t_period, record_conversions, record_cycles and record_levels
* (with level1 to level8 where it is 1) from the deck as .csparam.

* Only the nodes below are kept. Saving every node of the extracted arrays
* held about 2 GB by the end of a sine record.
* The switch gates are read by the names that the drawn core labels in its
* top cell (xswitchp_g), because sign-off renames no net of a flat cell that
* is reached through an included assembly.
.save v(VDDA) v(VINP) v(VINN) v(DONE)
+ v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
+ v(xadc.xcore.topp) v(xadc.xcore.topn)
+ v(xadc.xcore.xswitchp_g) v(xadc.xcore.xswitchn_g)

.control
run
* The top plates float in power-down, so the first tracking phase is left out
let t_settled = t_first + t_period
meas tran top_low_p min v(xadc.xcore.topp) from=$&t_settled
meas tran top_low_n min v(xadc.xcore.topn) from=$&t_settled
meas tran top_high_p max v(xadc.xcore.topp) from=$&t_settled
meas tran top_high_n max v(xadc.xcore.topn) from=$&t_settled
let top_min = min(top_low_p, top_low_n)
let top_max = max(top_high_p, top_high_n)
echo "top_min_v = $&top_min"
meas tran vdda_low min v(vdda) from=$&t_settled
let top_headroom = vdda_low - top_max
echo "top_max_v = $&top_max"
echo "top_headroom_v = $&top_headroom"

* Main sampling switch terminal voltages, both sides
let switch_gs_p = vecmax(abs(v(xadc.xcore.xswitchp_g) - v(xadc.xcore.topp)))
let switch_gd_p = vecmax(abs(v(xadc.xcore.xswitchp_g) - v(vinp)))
let switch_ds_p = vecmax(abs(v(vinp) - v(xadc.xcore.topp)))
let switch_gs_n = vecmax(abs(v(xadc.xcore.xswitchn_g) - v(xadc.xcore.topn)))
let switch_gd_n = vecmax(abs(v(xadc.xcore.xswitchn_g) - v(vinn)))
let switch_ds_n = vecmax(abs(v(vinn) - v(xadc.xcore.topn)))
let switch_gate = max(max(switch_gs_p, switch_gd_p), max(switch_gs_n, switch_gd_n))
let switch_drain = max(switch_ds_p, switch_ds_n)
echo "switch_vg_max_v = $&switch_gate"
echo "switch_vds_max_v = $&switch_drain"

echo "vddd $&vddd_level" > schedule.txt
echo "period $&t_period" >> schedule.txt
echo "first $&t_first" >> schedule.txt
echo "conversions $&record_conversions" >> schedule.txt
echo "cycles $&record_cycles" >> schedule.txt
if record_levels > 0
  echo "level 1 $&level1" >> schedule.txt
  echo "level 2 $&level2" >> schedule.txt
  echo "level 3 $&level3" >> schedule.txt
  echo "level 4 $&level4" >> schedule.txt
  echo "level 5 $&level5" >> schedule.txt
  echo "level 6 $&level6" >> schedule.txt
  echo "level 7 $&level7" >> schedule.txt
  echo "level 8 $&level8" >> schedule.txt
end

linearize v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata samples.dat v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
