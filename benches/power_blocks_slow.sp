* RADEL block power, slow mode
* ==============================================================================
* power_blocks_slow.sp  Power of each leaf block at 40 kS/s
* ==============================================================================

.param mode         = 1
.param t_clock      = {1 / 480e3}
.param t_wake       = 0.5u
.param t_start      = 2.5u
.param t_conversion = {12 * t_clock}
.param t_from       = {t_start + t_conversion}
.param t_to         = {t_start + 2 * t_conversion}
.param t_end        = {t_to + t_clock}
.param level        = 0.2345

* The drawn core has one VDDA pin, so each block's share is read here on the
* leaf blocks, each on a supply pin of its own.
.include $ROOT/netlist/radel_adc_blocks.spice
.include $ROOT/netlist/sar_logic_cosim.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/loads.spice
.include $ROOT/benches/include/block_supplies.spice

vinp input_p 0 pwl(0 0 {t_ramp} {0.6 + level / 2})
rinp input_p VINP 1k
vinn input_n 0 pwl(0 0 {t_ramp} {0.6 - level / 2})
rinn input_n VINN 1k

xadc VINP VINN VREF CLK MODE PD D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE
+ VDDA_SWITCH VDDA_COMPARATOR VDDA_BIAS VDDD_DAC VDDD 0 radel_adc_blocks

.csparam supply       = {vdd}
.csparam reference    = {vref}
.csparam logic_supply = {vddd}
.csparam t_from       = {t_from}
.csparam t_to         = {t_to}

.options method=gear
.tran 20n {t_end} 0 20n

.end
