* RADEL power, fast mode
* ==============================================================================
* power_fast.sp  Core supply power at 320 kS/s
* ==============================================================================

.param mode         = 0
.param t_clock      = {1 / 3.84e6}
.param t_wake       = 0.3u
.param t_start      = 1.3u
.param t_conversion = {12 * t_clock}
.param t_from       = {t_start + t_conversion}
.param t_to         = {t_start + 3 * t_conversion}
.param t_end        = {t_to + t_clock}
.param level        = 0.2345

.include $ROOT/netlist/radel_core.spice
.include $ROOT/netlist/sar_logic_cosim.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/loads.spice
.include $ROOT/benches/include/core_supplies.spice

vinp input_p 0 pwl(0 0 {t_ramp} {0.6 + level / 2})
rinp input_p VINP 1k
vinn input_n 0 pwl(0 0 {t_ramp} {0.6 - level / 2})
rinn input_n VINN 1k

* The core and the sequencer are placed here, not through an assembly,
* because the arrays' drivers take the core's VDDD pin on a source of its own.
xcore VINP VINN VREF MODE PD TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ OUTP OUTN VDDA VDDD_DAC 0 radel_core

xlogic CLK PD OUTP OUTN TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDD 0 sar_logic_cosim

.csparam supply       = {vdd}
.csparam reference    = {vref}
.csparam logic_supply = {vddd}
.csparam t_from       = {t_from}
.csparam t_to         = {t_to}

.options method=gear
.tran 20n {t_end}

.end
