* RADEL multiplexed-channel crosstalk, slow mode
* ==============================================================================
* crosstalk.sp  Two channels in irregular order at 40 kS/s
* ==============================================================================

.param mode         = 1
.param t_clock      = {1 / 480e3}
.param t_wake       = 0.5u
.param t_start      = 2.5u
.param t_conversion = {12 * t_clock}
.param t_end        = {t_start + 12 * t_conversion + 1.5 * t_clock}

.include $ROOT/netlist/radel_adc.spice
.include $ROOT/netlist/radel_adc_rtl.spice
.include $ROOT/netlist/sar_logic_cosim.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/loads.spice

xadc VINP VINN VREF CLK MODE PD D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDA VDDD 0 radel_adc_rtl

* ------------------------------------------------------------------------------
* Channels and visiting order
* ------------------------------------------------------------------------------

.param channel_a = 0.72
.param channel_b = -0.72

.param channel1  = channel_a
.param channel2  = channel_b
.param channel3  = channel_b
.param channel4  = channel_a
.param channel5  = channel_a
.param channel6  = channel_b
.param channel7  = channel_a
.param channel8  = channel_b
.param channel9  = channel_b
.param channel10 = channel_a
.param channel11 = channel_a
.param channel12 = channel_a
.param channel13 = channel_b

* ------------------------------------------------------------------------------
* Inputs through 1 kohm
* ------------------------------------------------------------------------------

* The multiplexer moves to the next channel 10 ns after the CLK edge that drops
* TRK, once the switches are open, so every hold sees the next channel. The
* inputs ramp up with the supplies to give the first operating point a start.
.param t_move = {t_start + 2 * t_clock + 10n}
.param t_edge = 10n

vinp input_p 0 pwl(0 0 {t_ramp} {0.6 + channel1 / 2}
+ {t_move + 0 * t_conversion}  {0.6 + channel1 / 2}  {t_move + 0 * t_conversion + t_edge}  {0.6 + channel2 / 2}
+ {t_move + 1 * t_conversion}  {0.6 + channel2 / 2}  {t_move + 1 * t_conversion + t_edge}  {0.6 + channel3 / 2}
+ {t_move + 2 * t_conversion}  {0.6 + channel3 / 2}  {t_move + 2 * t_conversion + t_edge}  {0.6 + channel4 / 2}
+ {t_move + 3 * t_conversion}  {0.6 + channel4 / 2}  {t_move + 3 * t_conversion + t_edge}  {0.6 + channel5 / 2}
+ {t_move + 4 * t_conversion}  {0.6 + channel5 / 2}  {t_move + 4 * t_conversion + t_edge}  {0.6 + channel6 / 2}
+ {t_move + 5 * t_conversion}  {0.6 + channel6 / 2}  {t_move + 5 * t_conversion + t_edge}  {0.6 + channel7 / 2}
+ {t_move + 6 * t_conversion}  {0.6 + channel7 / 2}  {t_move + 6 * t_conversion + t_edge}  {0.6 + channel8 / 2}
+ {t_move + 7 * t_conversion}  {0.6 + channel8 / 2}  {t_move + 7 * t_conversion + t_edge}  {0.6 + channel9 / 2}
+ {t_move + 8 * t_conversion}  {0.6 + channel9 / 2}  {t_move + 8 * t_conversion + t_edge}  {0.6 + channel10 / 2}
+ {t_move + 9 * t_conversion}  {0.6 + channel10 / 2} {t_move + 9 * t_conversion + t_edge}  {0.6 + channel11 / 2}
+ {t_move + 10 * t_conversion} {0.6 + channel11 / 2} {t_move + 10 * t_conversion + t_edge} {0.6 + channel12 / 2}
+ {t_move + 11 * t_conversion} {0.6 + channel12 / 2} {t_move + 11 * t_conversion + t_edge} {0.6 + channel13 / 2})
rinp input_p VINP 1k

vinn input_n 0 pwl(0 0 {t_ramp} {0.6 - channel1 / 2}
+ {t_move + 0 * t_conversion}  {0.6 - channel1 / 2}  {t_move + 0 * t_conversion + t_edge}  {0.6 - channel2 / 2}
+ {t_move + 1 * t_conversion}  {0.6 - channel2 / 2}  {t_move + 1 * t_conversion + t_edge}  {0.6 - channel3 / 2}
+ {t_move + 2 * t_conversion}  {0.6 - channel3 / 2}  {t_move + 2 * t_conversion + t_edge}  {0.6 - channel4 / 2}
+ {t_move + 3 * t_conversion}  {0.6 - channel4 / 2}  {t_move + 3 * t_conversion + t_edge}  {0.6 - channel5 / 2}
+ {t_move + 4 * t_conversion}  {0.6 - channel5 / 2}  {t_move + 4 * t_conversion + t_edge}  {0.6 - channel6 / 2}
+ {t_move + 5 * t_conversion}  {0.6 - channel6 / 2}  {t_move + 5 * t_conversion + t_edge}  {0.6 - channel7 / 2}
+ {t_move + 6 * t_conversion}  {0.6 - channel7 / 2}  {t_move + 6 * t_conversion + t_edge}  {0.6 - channel8 / 2}
+ {t_move + 7 * t_conversion}  {0.6 - channel8 / 2}  {t_move + 7 * t_conversion + t_edge}  {0.6 - channel9 / 2}
+ {t_move + 8 * t_conversion}  {0.6 - channel9 / 2}  {t_move + 8 * t_conversion + t_edge}  {0.6 - channel10 / 2}
+ {t_move + 9 * t_conversion}  {0.6 - channel10 / 2} {t_move + 9 * t_conversion + t_edge}  {0.6 - channel11 / 2}
+ {t_move + 10 * t_conversion} {0.6 - channel11 / 2} {t_move + 10 * t_conversion + t_edge} {0.6 - channel12 / 2}
+ {t_move + 11 * t_conversion} {0.6 - channel12 / 2} {t_move + 11 * t_conversion + t_edge} {0.6 - channel13 / 2})
rinn input_n VINN 1k

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------

.csparam channel1  = {channel1}
.csparam channel2  = {channel2}
.csparam channel3  = {channel3}
.csparam channel4  = {channel4}
.csparam channel5  = {channel5}
.csparam channel6  = {channel6}
.csparam channel7  = {channel7}
.csparam channel8  = {channel8}
.csparam channel9  = {channel9}
.csparam channel10 = {channel10}
.csparam channel11 = {channel11}
.csparam channel12 = {channel12}
.csparam channel13 = {channel13}
.csparam t_period           = {t_conversion}
.csparam record_conversions = 12
.csparam record_cycles      = 0
.csparam record_levels      = 0

.options method=gear
.tran 20n {t_end} 0 20n

.include $ROOT/benches/include/record.spice

* One level line a channel visit, the last one only held during conversion 12.
* The residue is the top-plate difference late in cycle 11, after the last
* capacitor has moved, and gives the figure below one LSB. The record's
* linearize leaves a plot of the outputs alone, so the transient is selected again.
.control
setplot tran1
echo "level 1 $&channel1" >> schedule.txt
echo "level 2 $&channel2" >> schedule.txt
echo "level 3 $&channel3" >> schedule.txt
echo "level 4 $&channel4" >> schedule.txt
echo "level 5 $&channel5" >> schedule.txt
echo "level 6 $&channel6" >> schedule.txt
echo "level 7 $&channel7" >> schedule.txt
echo "level 8 $&channel8" >> schedule.txt
echo "level 9 $&channel9" >> schedule.txt
echo "level 10 $&channel10" >> schedule.txt
echo "level 11 $&channel11" >> schedule.txt
echo "level 12 $&channel12" >> schedule.txt
echo "level 13 $&channel13" >> schedule.txt

let conversion = 1
while conversion <= record_conversions
  let t_residue = t_first + (conversion - 1 + 11.45 / 12) * t_period
  meas tran residue_p find v(xadc.xcore.topp) at=$&t_residue
  meas tran residue_n find v(xadc.xcore.topn) at=$&t_residue
  let residue = residue_p - residue_n
  echo "residue $&conversion $&residue" >> schedule.txt
  let conversion = conversion + 1
end
.endc

.end
