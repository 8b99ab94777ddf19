* RADEL sine record, fast mode
* ==============================================================================
* sine.sp  64-sample coherent sine near Nyquist at -1 dBFS
* ==============================================================================

.param mode         = 0
.param t_clock      = {1 / 3.84e6}
.param t_wake       = 0.5u
.param t_start      = 2.5u
.param t_conversion = {12 * t_clock}
.param conversions  = 64
.param cycles       = 31
.param t_end        = {t_start + (conversions + 1) * t_conversion}

* -1 dBFS of the nominal 1.8 Vpp differential full scale
.param amplitude    = {0.9 * 0.8912509}
.param f_input      = {cycles / (conversions * t_conversion)}

.include $ROOT/netlist/radel_adc.spice
.include $ROOT/netlist/radel_adc_rtl.spice
.include $ROOT/netlist/sar_logic_cosim.spice
.include $ROOT/benches/include/harness.spice

* No buffers load the outputs here. The RTL's bridges drive them as ideal
* sources, and the record gives the same sndr_db without them
* (doc/cpu_time.rst, section 3).

* The common mode ramps up with the supplies, and the sine starts at zero
vcommon common 0 pwl(0 0 {t_ramp} 0.6)
vinp input_p common sin(0 {amplitude / 2} {f_input})
rinp input_p VINP 1k
vinn input_n common sin(0 {-amplitude / 2} {f_input})
rinn input_n VINN 1k

xadc VINP VINN VREF CLK MODE PD D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDA VDDD 0 radel_adc_rtl

.csparam t_period           = {t_conversion}
.csparam record_conversions = {conversions}
.csparam record_cycles      = {cycles}
.csparam record_levels      = 0

.options method=gear
.tran 20n {t_end}

.include $ROOT/benches/include/record.spice

.end
