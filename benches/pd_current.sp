* RADEL current with PD high
* ==============================================================================
* pd_current.sp  VDDA and VREF current in power-down
* ==============================================================================

* PD stays high and CLK stays low for the whole run
.param mode         = 0
.param t_clock      = {1 / 3.84e6}
.param t_wake       = 1
.param t_start      = 1
.param t_end        = 20u
.param level        = 0.2345

.include $ROOT/netlist/radel_adc.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/loads.spice

vinp input_p 0 pwl(0 0 {t_ramp} {0.6 + level / 2})
rinp input_p VINP 1k
vinn input_n 0 pwl(0 0 {t_ramp} {0.6 - level / 2})
rinn input_n VINN 1k

xadc VINP VINN VREF CLK MODE PD D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDA VDDD 0 radel_adc

.options method=gear reltol=1e-4 cshunt=1e-16
.tran 20n {t_end}

.control
run
meas tran analog_a avg i(vdda) from=15u to=20u
meas tran reference_a avg i(vreference) from=15u to=20u
let current = -1e6 * (analog_a + reference_a)
echo "current_ua = $&current"
.endc

.end
