# RADEL

RADEL is a 10-bit fully differential SAR ADC on IHP SG13G2 for a 16-channel
neural recorder. It converts at 320 kS/s for spike recording (sixteen
multiplexed channels of 20 kS/s) and at 40 kS/s for local field potentials. A
conversion begun 1 us after power-down ends already gives its settled code. A
bootstrapped NMOS switch pair samples onto the top plates of two binary-weighted
cap_cmim arrays with monotonic set-and-up switching. The two largest capacitors
of each array are split in halves that move in opposite directions, so the
comparator common mode stays between 0.6 and 0.72 V. Each switch has an
always-off copy driven from the other side's input, so hold leakage cancels in
the difference. A resistor-loaded
preamplifier drives a StrongARM latch, and a beta multiplier biases the
preamplifier. MODE switches that bias, so the preamplifier tail falls by eight
and its load rises by eight in slow mode. Gain and output common mode stay put
while power follows the conversion rate.

## 1. Block diagram

```
            VDDA   VREF   VDDD   VSS
 VINP -[sample_switch]-TOPP-+-[cdac]<-UPP[8:0]-+
                            +-> INP             |
                              [comparator]-OUTP/OUTN->[sar_logic]-> D[9:0] DONE
                            +-> INN  ^IBIAS ^CLKC   |   ^ CLK PD
 VINN -[sample_switch]-TOPN-+-[cdac]<-UPN[8:0]-+
                            [bias]-IBIAS (MODE, PD)     MODE -> bias, comparator
```

The blocks are listed below.

| Block         | Source                        | Function                                            |
|---------------|-------------------------------|-----------------------------------------------------|
| sample_switch | cells/sample_switch.sch       | Bootstrapped NMOS switch, cascoded gate pull-down, cross-coupled dummy |
| cdac          | cells/cdac.sch                | One side's 512-unit array, split MSBs, VREF drivers, dummy unit |
| comparator    | cells/comparator.sch, layout/comparator.tcl | Preamplifier, StrongARM latch, NAND SR latch, drawn |
| bias          | cells/bias.sch, layout/bias.tcl | Beta multiplier with rppd, start-up leg, PD, MODE, drawn |
| sar_logic     | rtl/sar_logic.sv              | Sequencer, synthesised to sg13g2_stdcell            |
| radel_adc     | netlist/radel_adc.spice       | Assembly with gate-level logic                      |
| radel_adc_rtl | netlist/radel_adc_rtl.spice   | Assembly with the RTL in Icarus through d_cosim     |

## 2. Results

Every figure below comes from the whole `.ci/run` of commit 6f64f82 on a
clean clone (26 minutes on 8 cores), from its `signoff run signoff/radel.toml`. The comparator and the bias are simulated
from their extracted layouts (capacitance only) in every row that holds them,
and the other blocks from their schematics. The worst value over the corners
that a row names is given, with the corner where it fell. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 85 C), with five
mismatch samples where a row asks for them.

| Row                | Limit        | Worst figure | Where         | Source    |
|--------------------|--------------|--------------|---------------|-----------|
| conversion_tt      | 56 dB min    | 59.35 dB     | tt            | schematic, comparator and bias extracted |
| staircase_fast     | 3 LSB max    | 0.726 LSB    | tt            | schematic, comparator and bias extracted |
| staircase_slow     | 3 LSB max    | 0.726 LSB    | tt            | schematic, comparator and bias extracted |
| staircase_mismatch | 3 LSB max    | 0.464 LSB    | tt, 5 samples | schematic, comparator and bias extracted |
| monotonic_fast     | 0 max        | 0            | every corner  | schematic, comparator and bias extracted |
| monotonic_slow     | 0 max        | 0            | every corner  | schematic, comparator and bias extracted |
| decision_time      | 25 ns max    | 1.665 ns     | ss_cold       | extracted |
| comparator_noise   | 600 uV max   | 124.0 uV     | ff_hot        | extracted, .noise estimate |
| wake               | 3 LSB max    | 0 LSB        | every corner  | schematic, comparator and bias extracted |
| power_fast         | 80 uW max    | 36.50 uW     | tt            | schematic, comparator and bias extracted |
| pd_current         | 0.5 uA max   | 0.128 uA     | ff_hot        | schematic, comparator and bias extracted |
| bias_startup       | 500 ns max   | 415.6 ns     | ss_cold       | extracted |
| power_slow (stretch) | 15 uW max  | 6.10 uW      | tt            | schematic, comparator and bias extracted |
| offset (reported)  | none         | 1.30 LSB sigma | tt, 5 samples | schematic, comparator and bias extracted |
| model_sndr_fast    | 56 dB min    | 60.36 dB     | ff_hot, 4 samples a corner | model on block runs, comparator and bias extracted |
| model_sndr_slow    | 56 dB min    | 59.29 dB     | ff_hot, 4 samples a corner | model on block runs, comparator and bias extracted |
| model_dnl (stretch) | 0.5 LSB max | 0.268 LSB    | ff_hot, 4 samples a corner | model on block runs, comparator and bias extracted |
| agreement          | 1 LSB rms max | 0.5 LSB rms | tt and ff_hot | model against schematic, comparator and bias extracted |
| logic_bench        | 0 max        | 0            | RTL around the model | Icarus |
| logic_reset        | 0 max        | 0            | RTL          | Icarus |
| flow_violations    | 0 max        | 0            | stock OpenROAD flow | routed sar_logic, 211 cells |
| flow_slack_slow    | 0 ns min     | 0.388 ns     | slow Liberty, 5 % derate | routed sar_logic |
| flow_slack_fast    | 0 ns min     | 0.131 ns     | fast Liberty, 5 % derate | routed sar_logic |

The project's own rows in signoff/radel.toml hold the range crossing at ff_hot
with VDDA and VDDD at 1.08 V, the preamplifier gain, the top-plate headroom,
the multiplexed-channel crosstalk and the plan's switch and DAC budgets. Their
figures from the same run are given below.

| Row                       | Limit        | Worst figure | Where             |
|---------------------------|--------------|--------------|-------------------|
| staircase_fast_low_supply | 3 LSB max    | 0.405 LSB    | ff_hot, 1.08 V    |
| staircase_slow_low_supply | 3 LSB max    | 0.405 LSB    | ff_hot, 1.08 V    |
| monotonic (both, low supply) | 0 max     | 0            | ff_hot, 1.08 V    |
| preamp_gain (four rows)   | 5 min        | 5.76         | ff_hot, fast, 0.72 V |
| preamp_gain, low supply   | 5 min        | 5.09         | ff_hot, 1.08 V, fast, 0.72 V |
| top_plate_headroom        | 0 V min      | 0.079 V      | ss_cold           |
| crosstalk_ff_hot          | 0.5 LSB max  | 0 LSB        | ff_hot            |
| crosstalk_ff_hot_low_supply | 0.5 LSB max | 0 LSB       | ff_hot, 1.08 V    |
| switch_ron                | 200 ohm max  | 137.4 ohm    | ss_cold           |
| switch_ron_spread         | 50 ohm max   | 48.6 ohm     | ss_cold           |
| switch_track              | 0.25 LSB max | 0.006 LSB    | ff_hot            |
| switch_droop              | 0.25 LSB max | 0.244 LSB    | ff_hot            |
| switch_device_voltage     | 1 max (of VDDA) | 1.085     | ss_cold, not met  |
| switch_junction_voltage   | 1 max (of 2 VDDA) | 0.986   | ss_cold           |
| dac_unit                  | 10 to 14 fF  | 11.04 to 13.39 fF | ff_hot, ss_cold |
| dac_ct                    | 8 pF max     | 6.85 pF      | ss_cold           |
| dac_gain_error            | 3 % max      | 1.74 %       | ff_hot            |
| dac_tau                   | 3 ns max     | 1.60 ns      | ss_cold           |
| dac_leak                  | 0.3 uA max   | 0.0045 uA    | ff_hot            |
| comparator_offset (reported) | none      | 1.92 mV sigma | tt, 5 samples    |

The comparator noise splits into 119.8 uV from the preamplifier and 31.8 uV
from the latch at ff_hot (109.0 and 30.0 uV at tt). signoff/comparator.toml and
signoff/bias.toml pass DRC, LVS and their rows on the extracted netlists in
the same run (doc/layout.rst). The model bench simulates the blocks at each
corner and mismatch sample before it runs the real-number model, and the
agreement bench compares the model with the transistor fast staircase
(doc/model.rst). All four planted faults are caught in the same run: the
bias start-up injector and the DAC's capacitor 6 in circuits, a floating
dummy gate in the bias layout, and the valid flag left out of the sequencer's
reset. The datasheet is doc/datasheet.rst. The long decks run the RTL in Icarus through d_cosim, and
pd_current runs the gate-level logic. Open items, including the plan budgets
that the circuit misses, are listed in signoff/pending. Design failures and
their fixes are in doc/failures.rst, the design-review table in
doc/design_review.rst, range crossings in doc/crossings.rst and CPU times in
doc/cpu_time.rst.

## 3. Use

The pins are listed below.

| Pin      | Direction | Function                                                  |
|----------|-----------|-----------------------------------------------------------|
| VINP, VINN | input   | Differential input, 1.8 Vpp around 0.6 V                  |
| VREF     | input     | 0.9 V reference for the DAC drivers                       |
| CLK      | input     | Bit clock, 3.84 MHz fast or 480 kHz slow, 12 cycles a conversion |
| MODE     | input     | 0 fast, 1 slow; changed only while PD is high             |
| PD       | input     | Power-down and the logic's only reset                     |
| D[9:0]   | output    | Offset-binary code, 1023 for the most positive input      |
| DONE     | output    | High from the falling edge of cycle 0 to that of cycle 1  |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V, with VDDD equal to VDDA              |

PD must be held high until VDDA and VDDD have settled and lowered before the
first CLK edge, because nothing else resets the logic at power-up. The host
stops CLK while PD is high. The first rising CLK edge after PD falls starts a
conversion, and each result is delivered in the next conversion's cycle 0, so
the last result of a burst needs one more cycle 0 and 1 before PD rises.

## 4. Building and testing

The project needs the machine's ngspice 45 (with the ivlng co-simulation
library), xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with
its flow scripts in `FLOW_HOME` (platform ihp-sg13g2), tclsh with tcllib,
patch, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's
sign-off command. The datasheet plots also need Debian's python3-matplotlib.
These commands do all the set-up and run the work:

```
make test          # builds every view, runs the Tcl and Icarus tests
make model         # block decks and the model at typical, about 2 minutes
make conversion    # the transistor sine record at typical, about 14 minutes
make agreement     # transistor fast staircase against the model, about 4 minutes
make logic_bench   # logic bench around the model and the reset test
make flow          # sar_logic through the stock OpenROAD flow, about 1 minute
```

`make model` is the quick look at a conversion: it simulates the blocks at
the corner given as `CORNER` (tt by default), then converts a 4096-sample sine
in each mode and a ramp with the real-number model (doc/model.rst). The long
targets print a line as each run starts and ends, since signoff prints
nothing while ngspice runs.

`make signoff` runs `signoff run signoff/radel.toml` on every bench at every
corner, as CI does, and CI also runs signoff/comparator.toml and
signoff/bias.toml, which check the drawn blocks (DRC, LVS and their rows on the
extracted netlists). Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item stands on signoff/pending, the list of what
is not met or not built yet, which CI prints.

The layouts are written to build/layout/ by `make layout`, which `make all`
runs, and `make plots` redraws doc/layout_bias.png, doc/layout_comparator.png
and doc/layout_sar_logic.png from them with layout/png.py, and the
datasheet's curves from the last `signoff run` with scripts/plots.py. `make crossings` runs the block benches at
the range crossings that the locked corners leave out (doc/crossings.rst).
