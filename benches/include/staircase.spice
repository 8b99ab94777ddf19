* ==============================================================================
* staircase.spice  Eight DC levels over 7/8 of full scale
* ==============================================================================

* Level k is held through conversion k and moves half a conversion later,
* while the switches hold. A quarter LSB keeps every level off a code edge.

.param full_scale = 0.9
.param lsb        = {1.8 / 1024}

.param level1 = {(-7 / 8) * full_scale + 0.25 * lsb}
.param level2 = {(-5 / 8) * full_scale + 0.25 * lsb}
.param level3 = {(-3 / 8) * full_scale + 0.25 * lsb}
.param level4 = {(-1 / 8) * full_scale + 0.25 * lsb}
.param level5 = {(1 / 8) * full_scale + 0.25 * lsb}
.param level6 = {(3 / 8) * full_scale + 0.25 * lsb}
.param level7 = {(5 / 8) * full_scale + 0.25 * lsb}
.param level8 = {(7 / 8) * full_scale + 0.25 * lsb}

* ------------------------------------------------------------------------------
* Inputs through 1 kohm
* ------------------------------------------------------------------------------

* The inputs ramp up with the supplies. An input that is already up while
* every supply is at zero leaves ngspice no operating point at ss_cold but
* its transient fallback.

vinp input_p 0 pwl(0 0 {t_ramp} {0.6 + level1 / 2}
+ {t_start + 0.5 * t_conversion} {0.6 + level1 / 2} {t_start + 0.5 * t_conversion + 10n} {0.6 + level2 / 2}
+ {t_start + 1.5 * t_conversion} {0.6 + level2 / 2} {t_start + 1.5 * t_conversion + 10n} {0.6 + level3 / 2}
+ {t_start + 2.5 * t_conversion} {0.6 + level3 / 2} {t_start + 2.5 * t_conversion + 10n} {0.6 + level4 / 2}
+ {t_start + 3.5 * t_conversion} {0.6 + level4 / 2} {t_start + 3.5 * t_conversion + 10n} {0.6 + level5 / 2}
+ {t_start + 4.5 * t_conversion} {0.6 + level5 / 2} {t_start + 4.5 * t_conversion + 10n} {0.6 + level6 / 2}
+ {t_start + 5.5 * t_conversion} {0.6 + level6 / 2} {t_start + 5.5 * t_conversion + 10n} {0.6 + level7 / 2}
+ {t_start + 6.5 * t_conversion} {0.6 + level7 / 2} {t_start + 6.5 * t_conversion + 10n} {0.6 + level8 / 2})
rinp input_p VINP 1k
vinn input_n 0 pwl(0 0 {t_ramp} {0.6 - level1 / 2}
+ {t_start + 0.5 * t_conversion} {0.6 - level1 / 2} {t_start + 0.5 * t_conversion + 10n} {0.6 - level2 / 2}
+ {t_start + 1.5 * t_conversion} {0.6 - level2 / 2} {t_start + 1.5 * t_conversion + 10n} {0.6 - level3 / 2}
+ {t_start + 2.5 * t_conversion} {0.6 - level3 / 2} {t_start + 2.5 * t_conversion + 10n} {0.6 - level4 / 2}
+ {t_start + 3.5 * t_conversion} {0.6 - level4 / 2} {t_start + 3.5 * t_conversion + 10n} {0.6 - level5 / 2}
+ {t_start + 4.5 * t_conversion} {0.6 - level5 / 2} {t_start + 4.5 * t_conversion + 10n} {0.6 - level6 / 2}
+ {t_start + 5.5 * t_conversion} {0.6 - level6 / 2} {t_start + 5.5 * t_conversion + 10n} {0.6 - level7 / 2}
+ {t_start + 6.5 * t_conversion} {0.6 - level7 / 2} {t_start + 6.5 * t_conversion + 10n} {0.6 - level8 / 2})
rinn input_n VINN 1k

.csparam level1 = {level1}
.csparam level2 = {level2}
.csparam level3 = {level3}
.csparam level4 = {level4}
.csparam level5 = {level5}
.csparam level6 = {level6}
.csparam level7 = {level7}
.csparam level8 = {level8}
.csparam t_period           = {t_conversion}
.csparam record_conversions = 8
.csparam record_cycles      = 0
.csparam record_levels      = 1

