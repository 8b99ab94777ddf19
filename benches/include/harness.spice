* ==============================================================================
* harness.spice  Supplies and controls of converter benches
* ==============================================================================

* Expects t_clock, t_wake, t_start and mode from the deck. The supplies ramp
* up with PD high, as the datasheet requires, and CLK stays low until t_start.
* The ramp also keeps the first operating point out of the latched states that
* a start with every supply already on can land in.

.param t_ramp = 200n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdda        VDDA      0  pwl(0 0 {t_ramp} {vdd})
vddd        VDDD      0  pwl(0 0 {t_ramp} {vddd})
vreference  vref_in   0  pwl(0 0 {t_ramp} {vref})
rreference  vref_in   VREF  10

* ------------------------------------------------------------------------------
* Controls through 50 ohm with 1 ns edges
* ------------------------------------------------------------------------------

vpd    pd_in    0  pwl(0 0 {t_ramp} {vddd} {t_wake} {vddd} {t_wake + 1n} 0)
rpd    pd_in    PD    50
vmode  mode_in  0  pwl(0 0 {t_ramp} {mode * vddd})
rmode  mode_in  MODE  50
vclock clock_in 0  pulse(0 {vddd} {t_start} 1n 1n {t_clock / 2 - 1n} {t_clock})
rclock clock_in CLK   50

.csparam vddd_level = {vddd}
.csparam t_first    = {t_start}
