* RADEL wake from power-down, fast mode
* ==============================================================================
* wake.sp  First conversion 1 us after PD falls
* ==============================================================================

.param mode         = 0
.param t_clock      = {1 / 3.84e6}
.param t_wake       = 0.3u
.param t_start      = {t_wake + 1u}
.param t_conversion = {12 * t_clock}
.param conversions  = 3
.param t_end        = {t_start + (conversions + 1) * t_conversion}
.param level        = 0.2345

.include $ROOT/netlist/radel_adc.spice
.include $ROOT/netlist/radel_adc_rtl.spice
.include $ROOT/netlist/sar_logic_cosim.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/loads.spice

vinp input_p 0 pwl(0 0 {t_ramp} {0.6 + level / 2})
rinp input_p VINP 1k
vinn input_n 0 pwl(0 0 {t_ramp} {0.6 - level / 2})
rinn input_n VINN 1k

xadc VINP VINN VREF CLK MODE PD D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDA VDDD 0 radel_adc_rtl

.csparam t_period           = {t_conversion}
.csparam record_conversions = {conversions}
.csparam record_cycles      = 0
.csparam record_levels      = 0

.options method=gear
.tran 20n {t_end}

.include $ROOT/benches/include/record.spice

.end
