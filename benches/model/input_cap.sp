* model_input_cap: RADEL comparator input capacitance while deciding
* ==============================================================================
* input_cap.sp  small-signal capacitance of INP with INN held
* ==============================================================================

* The top-plate parasitic of the DAC deck holds this capacitance, since it is
* measured with the other top plate held. The model takes it out of the
* input-charge table, whose inputs move in opposite directions, so that the
* deciding comparator's linear charge is counted once.

.param cm = 0.6

* ------------------------------------------------------------------------------
* Comparator with its bias and buffer loads
* ------------------------------------------------------------------------------

vsrcp srcp 0 dc {cm} ac 1
vsrcn srcn 0 dc {cm} ac 0
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xbias ibias pd vdda 0 bias
xdut inp inn clkc trk ibias mode pd outp outn vdda 0 comparator
xloadp bufp outp vddd 0 sg13g2_buf_1
xloadn bufn outn vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Supplies and logic levels, fast mode, latch in reset
* ------------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtrk  trk_src  0 0
vclkc clkc_src 0 0
vpd   pd_src   0 0
vmode mode_src 0 0
rtrk  trk_src  trk  50
rclkc clkc_src clkc 50
rpd   pd_src   pd   50
rmode mode_src mode 50

.control
op
let bias_level = v(ibias)
echo "bias $&bias_level"
ac lin 1 1e6 1e6
let input_cap = abs(imag(i(vsrcp))) / (2 * pi * 1e6)
echo "input_cap $&input_cap"
.endc
.end
