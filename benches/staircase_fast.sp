* RADEL staircase, fast mode
* ==============================================================================
* staircase_fast.sp  Eight-level DC staircase at 320 kS/s
* ==============================================================================

.param mode         = 0
.param t_clock      = {1 / 3.84e6}
.param t_wake       = 0.5u
.param t_start      = 2.5u
.param t_conversion = {12 * t_clock}
.param t_end        = {t_start + 9 * t_conversion}

.include $ROOT/netlist/radel_adc.spice
.include $ROOT/netlist/radel_adc_rtl.spice
.include $ROOT/netlist/sar_logic_cosim.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/loads.spice
.include $ROOT/benches/include/staircase.spice

xadc VINP VINN VREF CLK MODE PD D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDA VDDD 0 radel_adc_rtl

.options method=gear
.tran 20n {t_end}

.include $ROOT/benches/include/record.spice

.end
