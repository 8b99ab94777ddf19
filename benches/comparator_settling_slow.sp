* comparator_settling_slow: RADEL preamplifier settling, slow mode
* ==============================================================================
* comparator_settling_slow.sp  preamplifier settling at 480 kHz
* ==============================================================================

* The record after the step is twice the 950 ns budget, so settle_ns can be
* judged up to that budget.
.param period     = 2083.3n
.param mode_level = {vddd}
.param max_step   = 5n
.param record     = 2u

.include $ROOT/benches/include/settling.spice

.end
