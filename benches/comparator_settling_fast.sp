* comparator_settling_fast: RADEL preamplifier settling, fast mode
* ==============================================================================
* comparator_settling_fast.sp  preamplifier settling at 3.84 MHz
* ==============================================================================

.param period     = 260.4n
.param mode_level = 0
.param max_step   = 1n
.param record     = 1u

.include $ROOT/benches/include/settling.spice

.end
