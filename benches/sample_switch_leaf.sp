* RADEL sampling switch on its arrays
* ==============================================================================
* sample_switch_leaf.sp  Drawn switch pairs and arrays without the core
* ==============================================================================

.include $ROOT/build/cells/sample_switch.spice
.include $ROOT/build/cells/cdac.spice
.include $ROOT/benches/include/switch_timing.spice
.include $ROOT/benches/include/switch_pairs.spice

.end
