* ==============================================================================
* block_supplies.spice  One supply source a block and the power readout
* ==============================================================================

* Expects radel_adc_blocks from netlist/radel_adc_blocks.spice, included by
* the deck itself, so that sign-off finds the blocks that it holds.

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
