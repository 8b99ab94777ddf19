* ==============================================================================
* core_supplies.spice  Array driver supply and the core's power readout
* ==============================================================================

* Expects the core's VDDD pin on VDDD_DAC, apart from the sequencer's VDDD,
* and supply, reference, logic_supply, t_from and t_to as .csparam.

vddd_dac  VDDD_DAC  0  pwl(0 0 {t_ramp} {vddd})

* ------------------------------------------------------------------------------
* Power over the window t_from to t_to
* ------------------------------------------------------------------------------
* power_uw is the VDDA and VREF power of the locked rows.

.control
run
let analog_a = 1
let reference_a = 1
let dac_a = 1
meas tran analog_a    avg i(vdda)       from=$&t_from to=$&t_to
meas tran reference_a avg i(vreference) from=$&t_from to=$&t_to
meas tran dac_a       avg i(vddd_dac)   from=$&t_from to=$&t_to
if analog_a eq 1 or reference_a eq 1 or dac_a eq 1
  echo "power: a supply measure failed"
else
  let power_analog    = -1e6 * analog_a * supply
  let power_reference = -1e6 * reference_a * reference
  let power_dac_vddd  = -1e6 * dac_a * logic_supply
  let power = power_analog + power_reference
  echo "power_analog_uw = $&power_analog"
  echo "power_reference_uw = $&power_reference"
  echo "power_dac_vddd_uw = $&power_dac_vddd"
  echo "power_uw = $&power"
end
.endc
