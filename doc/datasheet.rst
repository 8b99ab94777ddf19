================
RADEL datasheet
================

1. Description
==============

RADEL is a 10-bit fully differential successive-approximation ADC for a
16-channel neural recorder on IHP SG13G2, built from sg13_lv devices only. It
converts at 320 kS/s for spike recording (sixteen multiplexed channels of
20 kS/s) and at 40 kS/s for local field potentials, where the comparator bias
falls with the rate so the analog power falls from 10.55 uW to
2.72 uW. A conversion begun 1 us after power-down ends gives its settled
code, so the converter can sleep between bursts.

A bootstrapped NMOS switch pair samples the input onto the top plates of two
binary-weighted cap_cmim arrays of 512 units each. The arrays use monotonic
set-and-up switching, with the two largest capacitors split in halves that
move in opposite directions, so the comparator common mode stays between 0.6
and 0.72 V. A resistor-loaded preamplifier drives a StrongARM latch and a NAND
SR latch, and a beta multiplier biases the preamplifier. MODE divides the
preamplifier tail current by eight and multiplies its load by seven, so gain
and output common mode stay put while power follows the rate. A sequencer in
SystemVerilog on sg13g2_stdcell runs each conversion in twelve bit-clock
cycles.

2. Block diagram
================

The blocks and their connections are shown below.

::

              VDDA   VREF   VDDD   VSS
   VINP -[sample_switch]-TOPP-+-[cdac]<-UPP[8:0]-+
                              +-> INP             |
                                [comparator]-OUTP/OUTN->[sar_logic]-> D[9:0] DONE
                              +-> INN  ^IBIAS ^CLKC   |   ^ CLK PD
   VINN -[sample_switch]-TOPN-+-[cdac]<-UPN[8:0]-+
                              [bias]-IBIAS (PD)           MODE -> comparator

The sources of the blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 37 45

   * - Block
     - Source
     - Function
   * - sample_switch
     - cells/sample_switch.sch, layout/sample_switch.tcl
     - Bootstrapped NMOS switch with a cascoded gate pull-down and an
       always-off copy driven from the other side's input, drawn
   * - cdac
     - cells/cdac.sch, layout/cdac.tcl
     - One side's array of 512 unit capacitors, capacitors 8 and 7 split,
       VREF drivers, drawn
   * - comparator
     - cells/comparator.sch, layout/comparator.tcl
     - Preamplifier, StrongARM latch and SR latch, drawn
   * - bias
     - cells/bias.sch, layout/bias.tcl
     - Beta multiplier with rppd, start-up leg and PD, drawn
   * - sar_logic
     - rtl/sar_logic.sv, flow/
     - Sequencer, synthesised, placed and routed on sg13g2_stdcell
   * - radel_adc
     - netlist/radel_adc.spice
     - Assembly
   * - radel_model
     - model/radel_model.sv
     - Real-number model around the sequencer's RTL

3. Pins
=======

The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VINP, VINN
     - input
     - Differential input, 1.8 Vpp full scale around a 0.6 V common mode,
       driven through 1 kohm
   * - VREF
     - input
     - 0.9 V reference of the DAC drivers
   * - CLK
     - input
     - Bit clock, 3.84 MHz in fast mode or 480 kHz in slow mode
   * - MODE
     - input
     - 0 fast, 1 slow. It is changed only while PD is high.
   * - PD
     - input
     - Power-down and the sequencer's only reset
   * - D[9:0]
     - output
     - Offset-binary code, 1023 for the most positive input
   * - DONE
     - output
     - High from the falling CLK edge of cycle 0 to that of cycle 1
   * - VDDA, VDDD, VSS
     - supply
     - 1.08 to 1.32 V, with VDDD equal to VDDA

4. Operating modes
==================

The modes are listed below. Clock frequency and MODE are changed together
while PD is high.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 16 44

   * - Mode
     - MODE
     - Bit clock
     - Rate
     - Use
   * - Fast
     - 0
     - 3.84 MHz
     - 320 kS/s
     - Spikes, 16 channels of 20 kS/s
   * - Slow
     - 1
     - 480 kHz
     - 40 kS/s
     - Local field potentials
   * - Off
     - PD = 1
     - stopped
     - none
     - Sleep between bursts

5. Timing of a conversion
=========================

A conversion takes twelve bit-clock cycles, numbered 0 to 11, each starting
on a rising CLK edge. The top plates track the input in cycles 0 and 1, and
TRK falls on the edge that starts cycle 2, which is the sampling instant. The
comparator fires on each falling CLK edge from cycle 2, and each decision is
captured on the next rising edge, so capacitor 8 is switched in cycle 3 and
the last bit is captured on the edge that starts the next conversion. The
sequence is given below.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Cycle
     - CLK high
     - CLK low
   * - 0
     - D[9:0] takes the previous result, the bottom plates return to their
       starting levels, then TRK rises
     - DONE rises, tracking
   * - 1
     - tracking
     - DONE falls, tracking
   * - 2
     - TRK falls, the held charge and the preamplifier settle
     - the comparator gives D9
   * - 3 to 11
     - D(12 - k) is captured and the lower side raises its next capacitor
     - the comparator gives D(11 - k)

While TRK is high the preamplifier tail is off, its outputs are equalized
and its common source is held at VDDA. The tail is enabled only after both
sampling switches have opened, so the steered tail current can't draw charge
from a top plate that is still connected. The tail_delay bench measures the
delay from the later switch's gate falling through the main device's
threshold to the tail switch's gate rising through its own threshold, both
thresholds taken at the run's corner, with one switch at each end of the
input range. Its figures from the run of section 6 are given below, with all
four analog blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Fast mode
     - Slow mode
     - Switch open after TRK
   * - tt
     - 10.59 ns
     - 10.62 ns
     - 0.64 ns
   * - ss_cold
     - 15.22 ns
     - 15.27 ns
     - 1.00 ns
   * - ff_hot
     - 8.61 ns
     - 8.62 ns
     - 0.43 ns

The delay must be positive (project row tail_delay), and the 120 ns settling
chain covers it.

The first conversion starts on the first rising CLK edge after PD falls. A
result is delivered in cycle 0 of the next conversion, and D[9:0] is stable
at both edges of DONE. No DONE follows a wake before a whole conversion, and
the last result of a burst needs one more cycle 0 and 1 before PD rises.

6. Electrical characteristics
=============================

Every figure in this section comes from the whole ``.ci/run`` of commit
708a196 on a clean clone with an empty HOME (36.9 minutes on 8 cores), from
its ``signoff run signoff/radel.toml`` and, for the core rows, its ``signoff
run signoff/radel_core.toml``. Every converter row simulates the drawn
analog core, radel_core, from its flat extraction (capacitance only), which
holds both sampling switches, both DAC arrays, the comparator, the bias and
the wiring between them. The block rows simulate the extracted blocks alone.
The sequencer runs as RTL in
Icarus through ngspice's d_cosim in the converter decks and as gate-level
cells in pd_current. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C)
and ff_hot (1.32 V, 85 C). Mismatch rows use fixed-seed samples at each corner
that they name. The worst figure over the corners and samples is given, with
the corner where it fell. The table below lists the transistor figures.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 16 20

   * - Characteristic
     - Limit
     - Figure
     - Where
     - Source
   * - SNDR, 64-sample sine near Nyquist at -1 dBFS, fast mode (conversion_tt)
     - 56 dB min
     - 60.44 dB
     - tt
     - extracted
   * - Staircase error after gain and offset, fast mode (staircase_fast)
     - 3 LSB max
     - 0.583 LSB
     - tt
     - extracted
   * - Staircase error, slow mode (staircase_slow)
     - 3 LSB max
     - 0.583 LSB
     - tt
     - extracted
   * - Staircase error under mismatch, fast mode (staircase_mismatch)
     - 3 LSB max
     - 0.869 LSB
     - tt, 5 samples
     - extracted
   * - Codes that fail to rise, either mode (monotonic_fast, monotonic_slow)
     - 0
     - 0
     - every corner
     - extracted
   * - Staircase error, ff at 85 C with VDDA and VDDD at 1.08 V, either mode
     - 3 LSB max
     - 0.405 LSB
     - ff_hot, 1.08 V
     - extracted
   * - Untrimmed offset (offset, reported)
     - none
     - 1.09 LSB sigma
     - tt, 5 samples
     - extracted
   * - Comparator decision time at 1 mV, fast mode (decision_time)
     - 25 ns max
     - 1.539 ns
     - ss_cold
     - extracted
   * - Comparator input-referred noise, slow mode (comparator_noise)
     - 600 uV rms max
     - 129.0 uV rms
     - ff_hot
     - extracted, .noise estimate
   * - Comparator untrimmed offset at 0.6 V (comparator_offset)
     - none
     - 2.59 mV sigma
     - tt, 5 samples
     - extracted
   * - Preamplifier gain over 0.6 to 0.72 V common mode, both modes
     - 5 min (plan)
     - 5.41
     - ff_hot, 1.08 V, fast, 0.72 V
     - extracted
   * - Conversion begun 1 us after PD falls, against its settled code (wake)
     - 3 LSB max
     - 0 LSB
     - every corner
     - extracted
   * - Multiplexed-channel crosstalk, slow mode, +0.8 and -0.8 of full scale,
       resolved below one LSB from the top-plate residue
     - 0.5 LSB max (project)
     - 0.023 LSB (0.015 LSB at 1.08 V, 0 whole codes)
     - ff_hot, and at 1.08 V
     - extracted
   * - Sampling switch on-resistance over 0.15 to 1.05 V
     - 200 ohm max (plan)
     - 128.2 ohm
     - ss_cold
     - extracted
   * - Hold droop over ten slow cycles
     - 0.25 LSB max (plan)
     - 0.266 LSB, not met (0.247 LSB at 1.08 V)
     - ff_hot
     - extracted core
   * - Highest top plate below VDDA
     - 0 V min (project)
     - 0.077 V
     - ss_cold
     - extracted
   * - DAC unit capacitance
     - 10 to 14 fF (plan)
     - 11.59 to 13.94 fF
     - ff_hot to ss_cold
     - extracted
   * - Full-scale shortfall from the array's own top-plate parasitic and the
       switches (dac_gain_error)
     - 3 % max (plan)
     - 1.01 %
     - ff_hot
     - extracted
   * - Full-scale shortfall of the core, Cp/(Ct+Cp), worse side
       (core_full_scale)
     - 3 % max (project)
     - 2.56 %
     - ff_hot
     - extracted core, signoff/radel_core.toml
   * - Worst capacitor step against its binary share in the core, both signs
       (core_weight_error)
     - 0.25 LSB max (project)
     - 0.243 LSB
     - tt
     - extracted core, signoff/radel_core.toml
   * - Worst bit weight against its binary share (dac_weight_error)
     - 0.25 LSB max (project)
     - 0.042 LSB
     - ff_hot
     - extracted, signoff/cdac.toml
   * - Preamplifier tail enable after the switches open (tail_delay)
     - 0 ns min (project)
     - 8.57 ns
     - ff_hot
     - extracted
   * - Preamplifier settling to 0.1 LSB after a full-scale step, fast mode
       (preamp_settling_fast)
     - 120 ns max (project)
     - 63.9 ns
     - ss_cold
     - extracted
   * - Preamplifier settling, slow mode (preamp_settling_slow)
     - 950 ns max (project)
     - 410.5 ns
     - ss_cold
     - extracted

ngspice has no periodic noise analysis and its devices are silent in
transient, so the comparator noise is an estimate from .noise: the
preamplifier's share plus the latch pair's share at its bias at the start of
evaluation, referred through the preamplifier gain (125.4 uV from the
preamplifier and 30.5 uV from the latch at ff_hot).

The settling figures run from the CLK rise, where the input steps from full
scale to half an LSB of the other sign through 1 kohm into a 5.9 pF top
plate, to the preamplifier output's last exit from a band of 0.1 LSB about
its final value, referred to the input through the preamplifier's gain. The
source is about twice as slow as the array's own time constant, so the
figures cover the top plate as well.

The model figures below come from the same run. The model bench first
simulates the blocks at the run's corner and mismatch sample (all four
extracted) and runs the core bench on the drawn core's extraction for each
side's Cp and Ct, then runs the real-number model in Icarus on those
parameters (doc/model.rst). The agreement bench's run at ss_cold stopped in
that run with "timestep too small" in its decision deck (doc/failures.rst),
so its figure comes from the CI run of commit 044cf71, which ran the same
core and converter decks.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 16 20

   * - Characteristic
     - Limit
     - Figure
     - Where
     - Source
   * - SNDR, 4096-sample sine near Nyquist at -1 dBFS, fast mode (model_sndr_fast)
     - 56 dB min
     - 59.88 dB
     - ff_hot, sample 1
     - model on extracted blocks
   * - SNDR, slow mode (model_sndr_slow)
     - 56 dB min
     - 59.58 dB
     - ff_hot, sample 1
     - model on extracted blocks
   * - Worst DNL, fast-mode ramp (model_dnl, stretch)
     - 0.5 LSB max
     - 0.279 LSB
     - ss_cold, sample 1
     - model
   * - Model against transistors, fast staircase (agreement)
     - 1 LSB rms max
     - 0.79 LSB rms
     - ss_cold
     - model against extracted

The block figures that the model takes are listed below for each corner, from
the model bench's first mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Block figure
     - tt
     - ss_cold
     - ff_hot
   * - Comparator offset, fast mode
     - -2.55 mV
     - -2.57 mV
     - -2.05 mV
   * - Comparator noise, fast / slow mode
     - 167.3 / 125.3 uV
     - 161.3 / 127.2 uV
     - 180.7 / 131.1 uV
   * - Decision time at 1 mV, fast mode
     - 0.787 ns
     - 1.502 ns
     - 0.484 ns
   * - Cp over Ct, worse side, from the core bench
     - 0.0211
     - 0.0183
     - 0.0236
   * - Largest hold droop
     - 0.0040 LSB/us
     - 0.0049 LSB/us
     - 0.034 LSB/us
   * - Sign-dependent input charge (R1)
     - 0.072 fC
     - 0.064 fC
     - 0.071 fC
   * - Model SNDR, fast / slow mode
     - 60.08 / 60.27 dB
     - 60.19 / 60.27 dB
     - 59.88 / 59.58 dB
   * - Model DNL / INL
     - 0.246 / 0.306 LSB
     - 0.279 / 0.281 LSB
     - 0.245 / 0.322 LSB

7. Power in each mode
=====================

The preamplifier's tail is 6 uA in fast mode and 0.75 uA in slow mode, set by
settling rather than noise: with the gain held at 5 or more by the loads, the
noise over the latch window follows the gain and the load capacitance, not
the current. The loads are rppd like the bias resistor, 190 um a side in fast
mode and seven times that in slow mode, so gain and output common mode
follow the resistor ratio over corners. The bias generator gives the same
0.5 uA in both modes, and MODE changes only the comparator's tail mirror
(1.5 and 12 times IBIAS), so the bias start-up is the same in both.

The power of each supply is listed below for each mode and corner. VDDA,
VREF and the arrays' VDDD drivers come from the power benches of the
``.ci/run`` of commit 708a196 on the drawn core's extraction, over two fast
or one slow conversion after the first. VDDA is one pin of the core, so the
VDDA share of each block comes from the leaf blocks on pins of their own
(netlist/radel_adc_blocks.spice), at tt alone, in the same run. The
sequencer's VDDD power comes from the flow bench of the same run: the routed
sar_logic netlist runs a burst of eight conversions in Icarus with the kit's
cell models, and OpenROAD reports its power from that activity at the
typical Liberty corner (1.2 V, 25 C). It is given once and added to every
corner's total, since no other Liberty corner was run. The limits apply to
VDDA and VREF at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Fast mode, 320 kS/s (uW)
     - tt
     - ss_cold
     - ff_hot
   * - Comparator (VDDA, leaf blocks)
     - 6.98
     - not run
     - not run
   * - Bias (VDDA, leaf blocks)
     - 1.57
     - not run
     - not run
   * - Sampling switches (VDDA, leaf blocks)
     - 0.26
     - not run
     - not run
   * - Arrays (VREF)
     - 1.71
     - 1.84
     - 1.57
   * - VDDA and VREF (power_fast, 80 uW max; plan 12 uW max)
     - 10.55
     - 7.27
     - 15.66
   * - Array drivers (VDDD)
     - 0.05
     - 0.04
     - 0.10
   * - Sequencer (VDDD, typical Liberty)
     - 13.67
     - 13.67
     - 13.67
   * - Total
     - 24.27
     - 20.98
     - 29.42

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Slow mode, 40 kS/s (uW)
     - tt
     - ss_cold
     - ff_hot
   * - Comparator (VDDA, leaf blocks)
     - 0.90
     - not run
     - not run
   * - Bias (VDDA, leaf blocks)
     - 1.57
     - not run
     - not run
   * - Sampling switches (VDDA, leaf blocks)
     - 0.03
     - not run
     - not run
   * - Arrays (VREF)
     - 0.21
     - 0.23
     - 0.20
   * - VDDA and VREF (power_slow, 15 uW max; plan 3 uW max)
     - 2.72
     - 1.80
     - 4.18
   * - Array drivers (VDDD)
     - 0.007
     - 0.005
     - 0.043
   * - Sequencer (VDDD, typical Liberty)
     - 1.75
     - 1.75
     - 1.75
   * - Total
     - 4.47
     - 3.55
     - 5.97

The breakdown at tt is plotted below. The sequencer is the largest share in
fast mode, mostly the clock power of its 35 flip-flops. The bias is the
largest in slow mode, because it runs at one level in both modes.

.. image:: power_breakdown.png

With PD high, VDDA and VREF draw 0.127 uA at ff_hot with the gate-level
sequencer (pd_current, 0.5 uA max).

The figures of merit below count every supply at tt. Fast mode takes its
SNDR from the transistor sine record (conversion_tt, 60.44 dB). Slow mode has
no transistor sine, so it takes the lowest of the model's four tt samples
(model_sndr_slow, 60.27 dB). The Walden figure is P / (2^ENOB fs) with
ENOB = (SNDR - 1.76) / 6.02, and the Schreier figure is
SNDR + 10 log10(fs / 2 / P).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Mode
     - Power
     - SNDR (source)
     - Walden
     - Schreier
   * - Fast, 320 kS/s
     - 24.3 uW
     - 60.44 dB (transistors)
     - 88.2 fJ/step
     - 158.6 dB
   * - Slow, 40 kS/s
     - 4.47 uW
     - 60.27 dB (model)
     - 132.6 fJ/step
     - 156.8 dB

Counting VDDA and VREF alone, the fast-mode Walden figure is 38.3 fJ per
step.

8. Start-up and power-down
==========================

PD is the sequencer's asynchronous reset. It must be held high until VDDA and
VDDD have settled, and lowered before the first CLK edge, because nothing
else resets the logic at power-up. With PD high the bias is off, CLKC and TRK
are low, every bottom plate sits at its starting level (the VREF halves of
capacitors 8 and 7 at VREF, all others at VSS), DONE is low and D[9:0] is
cleared. The host stops CLK while PD is high.

The bias settles within 2 % of its final current 408.3 ns after PD
falls or VDDA ramps up, at worst (bias_startup, the worse of both MODE
states, against the 500 ns limit). A conversion begun 1 us after PD falls
reads 0 LSB from its settled code at every corner (wake). The reset test
of model/reset_tb.sv finds no unknown outputs after PD.

9. Model, logic and flow
========================

The model's spectra below are the tt run's first mismatch sample, a coherent
4096-sample sine of 2039 periods at -1 dBFS in each mode.

.. image:: model_spectrum.png

The DNL and INL below come from the code density of a fast-mode ramp in the
same run, with codes 0 and 1023 left out.

.. image:: model_linearity.png

The agreement bench converts the transistor fast staircase and runs the
model at the same eight levels, corner and block parameters. Its codes are
plotted below.

.. image:: agreement.png

The comparator's decision time against input and its noise at each corner
are plotted below, from the model bench's first mismatch sample. The dotted
line is the 600 uV noise limit.

.. image:: comparator_corners.png

The logic bench (model/logic_tb.sv) checks the sequencer around the model,
and the stock OpenROAD flow places and routes it on sg13g2_stdcell. Their
results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - Check
     - Limit
     - Figure
   * - Logic bench around the model (logic_bench)
     - 0 failures
     - 0 failures in 216 checks, 49 results
   * - Reset test in Icarus (logic_reset)
     - 0 unknown outputs
     - 0 unknown outputs in 30 checks
   * - Routing and DRC violations of the stock flow (flow_violations)
     - 0
     - 0
   * - Worst setup or hold slack, slow corner, 5 % derate (flow_slack_slow)
     - 0 ns min
     - 0.388 ns (hold)
   * - Worst setup or hold slack, fast corner, 5 % derate (flow_slack_fast)
     - 0 ns min
     - 0.131 ns (hold)

10. Layout of the drawn blocks
==============================

The four analog blocks are drawn in Magic by layout/comparator.tcl,
layout/bias.tcl, layout/cdac.tcl and layout/sample_switch.tcl
(doc/layout.rst). The preamplifier input pair is a common-centroid quad with
dummies at both ends, the StrongARM and latch pairs are mirrored about one
axis, the preamplifier loads are interleaved, each input column runs
between two VSS shield columns, and the bias mirror and its K = 8 device
share one row with dummies. Each DAC array holds 512 unit
capacitors in 16 rows and 32 columns inside a ring of dummies, with each
capacitor's columns symmetric about the centre line and the split halves of
capacitors 8 and 7 alternating column by column. In the sampling switch the
main device and its cross-coupled dummy share one VOUT diffusion on their
mirror axis, with VIN and VINX routed as mirror images. In the same run every
block passes the kit's KLayout DRC deck with no violation, matches its
schematic in netgen and meets its row on the extracted netlist
(signoff/bias.toml, signoff/comparator.toml, signoff/cdac.toml and
signoff/sample_switch.toml, each SIGNOFF PASS).

The analog core, radel_core, is drawn as one cell by layout/radel_core.tcl
from the four blocks' GDS, with every wire between them, and Magic writes its
LEF (build/layout/radel_core.lef), pins on their metal and the rest as
obstruction. The arrays stand side by side along the bottom edge, the
comparator on the axis above them, and each switch beside the comparator.
The P and N halves are mirror images about the comparator's axis. Each top
plate runs about 70 um on TopMetal1 from its array to the switch and the
comparator input, and the two input cross wires swap once on the axis over
a VSS plate. UPP[8:0], UPN[8:0], TRK, CLKC, OUTP, OUTN, MODE and PD sit on
the bottom edge, VINP and VINN on the top edge. The core passes DRC, LVS and
the LEF check, and each top plate couples 2.6529 fF to its own input and
2.6529 fF to the other (signoff/radel_core.toml, SIGNOFF PASS,
doc/layout.rst section 8). The sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Block
     - Size
     - Extracted wiring
   * - Bias generator
     - 76.1 by 46.4 um
     - 198 fF
   * - Comparator
     - 83.0 by 154.7 um
     - 688 fF
   * - DAC array, one side
     - 159.7 by 121.8 um
     - 859 fF
   * - Sampling switch, one side
     - 47.4 by 74.1 um
     - 104 fF
   * - Analog core (radel_core)
     - 327.4 by 297.2 um (0.0973 mm2)
     - 3316 fF

.. image:: layout_radel_core.png

.. image:: layout_comparator.png

.. image:: layout_bias.png

.. image:: layout_cdac.png

.. image:: layout_sample_switch.png

The routed sequencer (140 by 140 um, 211 cells and fill) is shown
below.

.. image:: layout_sar_logic.png

11. What is not met
===================

Two rows of the plan's budgets are not met, and no row of the specification.
The sampling switch's bootstrap devices see abs(Vgs), abs(Vgd) or abs(Vds) up
to 1.073 of VDDA at ss_cold (1.043 at tt, 1.043 at ff_hot) during the track
and hold edges, on the extracted switch, against the plan's limit of VDDA.
Three recorded attempts (doc/failures.rst, doc/attempts/) did not bring it
below, so the row stands on signoff/pending as unmet. The main switch itself
stays within VDDA, and every well and bulk junction within twice VDDA.

The hold droop on the drawn core reads 0.266 LSB at ff_hot against the plan's
0.25 LSB (0.247 LSB with VDDA and VDDD at 1.08 V). The comparator's
thin-oxide input pair leaks from its gates into the top plates, on top of the
switches' own 0.228 LSB. One recorded attempt, the input pair narrowed from
18u/1u to 12u/1u, brought it from 0.283 LSB (doc/attempts/switch_droop_1.rst),
and the row stands on signoff/pending.

wake and power_fast run the sequencer as RTL, because ngspice stopped with
"timestep too small" on the gate-level logic. pd_current runs the gate
level. This is also listed on signoff/pending.

The sequencer's VDDD power comes from OpenROAD at the typical Liberty corner
only, on the activity of the routed netlist in Icarus, because the routed
netlist is not simulated in ngspice (section 7). The flow's own LVS (``make
lvs``) fails as installed and was not run. The range crossings of
doc/crossings.rst were run before the drawn core and the 12u/1u input pair
and have not been repeated.
