* ==============================================================================
* block_supplies.spice  Converter with one supply source a block
* ==============================================================================

* The blocks and wires of radel_core and radel_adc_rtl, with each analog block
* on its own VDDA pin and the arrays' drivers on their own VDDD pin, so a
* power bench can read each block's share.

.subckt radel_adc_blocks VINP VINN VREF CLK MODE PD
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE
+ VDDA_SWITCH VDDA_COMPARATOR VDDA_BIAS VDDD_DAC VDDD VSS

xswitchp VINP VINN TOPP TRK VDDA_SWITCH VSS sample_switch
xswitchn VINN VINP TOPN TRK VDDA_SWITCH VSS sample_switch

xdacp TOPP UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0 UPN8 UPN7 VREF VDDD_DAC VSS cdac
xdacn TOPN UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 UPP8 UPP7 VREF VDDD_DAC VSS cdac

xcomparator TOPP TOPN CLKC TRK IBIAS MODE PD OUTP OUTN VDDA_COMPARATOR VSS comparator
xbias IBIAS PD VDDA_BIAS VSS bias

xlogic CLK PD OUTP OUTN TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDD VSS sar_logic_cosim

.ends radel_adc_blocks

* ------------------------------------------------------------------------------
* Block supplies, ramped with the harness's VDDA and VDDD
* ------------------------------------------------------------------------------

vdda_switch     VDDA_SWITCH     0  pwl(0 0 {t_ramp} {vdd})
vdda_comparator VDDA_COMPARATOR 0  pwl(0 0 {t_ramp} {vdd})
vdda_bias       VDDA_BIAS       0  pwl(0 0 {t_ramp} {vdd})
vddd_dac        VDDD_DAC        0  pwl(0 0 {t_ramp} {vddd})

* ------------------------------------------------------------------------------
* Power over the window t_from to t_to
* ------------------------------------------------------------------------------
* Expects supply, reference, logic_supply, t_from and t_to as .csparam.
* power_uw is the VDDA and VREF power of the locked rows.

.control
run
meas tran switch_a     avg i(vdda_switch)     from=$&t_from to=$&t_to
meas tran comparator_a avg i(vdda_comparator) from=$&t_from to=$&t_to
meas tran bias_a       avg i(vdda_bias)       from=$&t_from to=$&t_to
meas tran dac_a        avg i(vddd_dac)        from=$&t_from to=$&t_to
meas tran reference_a  avg i(vreference)      from=$&t_from to=$&t_to
let power_switch     = -1e6 * switch_a * supply
let power_comparator = -1e6 * comparator_a * supply
let power_bias       = -1e6 * bias_a * supply
let power_dac_vddd   = -1e6 * dac_a * logic_supply
let power_reference  = -1e6 * reference_a * reference
let power = power_switch + power_comparator + power_bias + power_reference
echo "power_switch_uw = $&power_switch"
echo "power_comparator_uw = $&power_comparator"
echo "power_bias_uw = $&power_bias"
echo "power_reference_uw = $&power_reference"
echo "power_dac_vddd_uw = $&power_dac_vddd"
echo "power_uw = $&power"
.endc
