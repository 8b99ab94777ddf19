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
preamplifier. MODE switches the preamplifier's tail mirror, so the tail falls
by eight and its load rises by seven in slow mode, while the bias generator
runs at one level in both modes. Gain and output common mode stay put while
power follows the conversion rate.

## 1. Block diagram

```
            VDDA   VREF   VDDD   VSS
 VINP -[sample_switch]-TOPP-+-[cdac]<-UPP[8:0]-+
                            +-> INP             |
                              [comparator]-OUTP/OUTN->[sar_logic]-> D[9:0] DONE
                            +-> INN  ^IBIAS ^CLKC   |   ^ CLK PD
 VINN -[sample_switch]-TOPN-+-[cdac]<-UPN[8:0]-+
                            [bias]-IBIAS (PD)           MODE -> comparator
```

The blocks are listed below.

| Block         | Source                        | Function                                            |
|---------------|-------------------------------|-----------------------------------------------------|
| sample_switch | cells/sample_switch.sch, layout/sample_switch.tcl | Bootstrapped NMOS switch, cascoded gate pull-down, cross-coupled dummy, drawn |
| cdac          | cells/cdac.sch, layout/cdac.tcl | One side's array of 512 unit capacitors, split MSBs, VREF drivers, dummy unit, drawn |
| comparator    | cells/comparator.sch, layout/comparator.tcl | Preamplifier, StrongARM latch, NAND SR latch, drawn |
| bias          | cells/bias.sch, layout/bias.tcl | Beta multiplier with rppd, start-up leg, PD, drawn |
| sar_logic     | rtl/sar_logic.sv              | Sequencer, synthesised to sg13g2_stdcell            |
| radel_core    | netlist/radel_core.spice, layout/radel_core.tcl | Analog core: both switches, both arrays, comparator and bias with the wiring between them, drawn as one cell with a LEF |
| radel_adc     | netlist/radel_adc.spice       | Assembly with gate-level logic                      |
| radel_adc_rtl | netlist/radel_adc_rtl.spice   | Assembly with the RTL in Icarus through d_cosim     |

## 2. Results

Every figure below comes from the whole `.ci/run` of commit 708a196 on a
clean clone with an empty HOME (36.9 minutes on 8 cores with eight jobs),
from its `signoff run signoff/radel.toml`. Every converter row simulates the
drawn analog core, radel_core, from its flat extraction (capacitance only),
which holds both sampling switches, both DAC arrays, the comparator, the bias
and the wiring between them. The block rows simulate the extracted blocks
alone. The worst value over the corners that a row names is given, with the
corner where it fell. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-20 C) and ff_hot (1.32 V, 85 C), with five mismatch samples where a row asks
for them. The agreement bench's ss_cold run stopped in that run with
"timestep too small" in a decision deck, so its figure comes from the run of
commit 044cf71 with the same decks. This run is the first with the drawn core and with the
comparator's 12u/1u input pair (doc/design_review.rst, U1 to U5).

| Row                | Limit        | Worst figure | Where         | Source    |
|--------------------|--------------|--------------|---------------|-----------|
| conversion_tt      | 56 dB min    | 60.44 dB     | tt            | extracted core |
| staircase_fast     | 3 LSB max    | 0.583 LSB    | tt            | extracted core |
| staircase_slow     | 3 LSB max    | 0.583 LSB    | tt            | extracted core |
| staircase_mismatch | 3 LSB max    | 0.869 LSB    | tt, 5 samples | extracted core |
| monotonic_fast     | 0 max        | 0            | every corner  | extracted core |
| monotonic_slow     | 0 max        | 0            | every corner  | extracted core |
| decision_time      | 25 ns max    | 1.539 ns     | ss_cold       | extracted comparator |
| comparator_noise   | 600 uV max   | 129.0 uV     | ff_hot        | extracted comparator, .noise estimate |
| wake               | 3 LSB max    | 0 LSB        | every corner  | extracted core |
| power_fast         | 80 uW max    | 10.55 uW     | tt            | extracted core |
| pd_current         | 0.5 uA max   | 0.127 uA     | ff_hot        | extracted core |
| bias_startup       | 500 ns max   | 408.3 ns     | ss_cold       | extracted bias and comparator |
| power_slow (stretch) | 15 uW max  | 2.72 uW      | tt            | extracted core |
| offset (reported)  | none         | 1.09 LSB sigma | tt, 5 samples | extracted core |
| model_sndr_fast    | 56 dB min    | 59.88 dB     | ff_hot, 4 samples a corner | model on extracted block runs |
| model_sndr_slow    | 56 dB min    | 59.58 dB     | ff_hot, 4 samples a corner | model on extracted block runs |
| model_dnl (stretch) | 0.5 LSB max | 0.279 LSB    | ss_cold, 4 samples a corner | model on extracted block runs |
| agreement          | 1 LSB rms max | 0.79 LSB rms | ss_cold, run of 044cf71 | model against extracted core |
| logic_bench        | 0 max        | 0            | RTL around the model | Icarus |
| logic_reset        | 0 max        | 0            | RTL          | Icarus |
| flow_violations    | 0 max        | 0            | stock OpenROAD flow | routed sar_logic, 211 cells |
| flow_slack_slow    | 0 ns min     | 0.388 ns     | slow Liberty, 5 % derate | routed sar_logic |
| flow_slack_fast    | 0 ns min     | 0.131 ns     | fast Liberty, 5 % derate | routed sar_logic |

The project's own rows in signoff/radel.toml hold the range crossing at ff_hot
with VDDA and VDDD at 1.08 V, the preamplifier gain and settling, the
top-plate headroom, the multiplexed-channel crosstalk, the tail-enable delay,
the plan's power, switch and DAC budgets, and the power of each block and of
the sequencer, reported without a limit. Their figures from the same run are
given below. The switch and droop rows run on the extracted core, on-resistance
and device voltages on the extracted switch pairs.

| Row                       | Limit        | Worst figure | Where             |
|---------------------------|--------------|--------------|-------------------|
| staircase_fast_low_supply | 3 LSB max    | 0.405 LSB    | ff_hot, 1.08 V    |
| staircase_slow_low_supply | 3 LSB max    | 0.405 LSB    | ff_hot, 1.08 V    |
| monotonic (both, low supply) | 0 max     | 0            | ff_hot, 1.08 V    |
| preamp_gain (four rows)   | 5 min        | 5.64         | ss_cold, fast, 0.6 V |
| preamp_gain, low supply   | 5 min        | 5.41         | ff_hot, 1.08 V, fast, 0.72 V |
| preamp_settling_fast      | 120 ns max   | 63.9 ns      | ss_cold           |
| preamp_settling_slow      | 950 ns max   | 410.5 ns     | ss_cold           |
| power_fast_budget         | 12 uW max    | 10.55 uW     | tt                |
| power_slow_budget         | 3 uW max     | 2.72 uW      | tt                |
| top_plate_headroom        | 0 V min      | 0.077 V      | ss_cold           |
| tail_delay                | 0 ns min     | 8.57 ns      | ff_hot            |
| crosstalk_ff_hot          | 0.5 LSB max  | 0.023 LSB    | ff_hot            |
| crosstalk_ff_hot_low_supply | 0.5 LSB max | 0.015 LSB   | ff_hot, 1.08 V    |
| switch_ron                | 200 ohm max  | 128.2 ohm    | ss_cold           |
| switch_ron_spread         | 50 ohm max   | 41.8 ohm     | ss_cold           |
| switch_track              | 0.25 LSB max | 0.005 LSB    | ff_hot            |
| switch_droop              | 0.25 LSB max | 0.266 LSB    | ff_hot, not met   |
| switch_droop_low_supply   | 0.25 LSB max | 0.247 LSB    | ff_hot, 1.08 V    |
| switch_device_voltage     | 1 max (of VDDA) | 1.073     | ss_cold, not met  |
| switch_junction_voltage   | 1 max (of 2 VDDA) | 0.986   | ss_cold           |
| dac_unit                  | 10 to 14 fF  | 11.59 to 13.94 fF | ff_hot, ss_cold |
| dac_ct                    | 8 pF max     | 7.10 pF      | ss_cold           |
| dac_gain_error            | 3 % max      | 1.01 %       | ff_hot            |
| dac_tau                   | 3 ns max     | 1.80 ns      | ss_cold           |
| dac_leak                  | 0.3 uA max   | 0.0044 uA    | ff_hot            |
| comparator_offset (reported) | none      | 2.59 mV sigma | tt, 5 samples    |
| sequencer_power (reported) | none        | 13.67 uW fast, 1.75 uW slow | typical Liberty |

The drawn core has a configuration of its own, signoff/radel_core.toml,
whose rows run the core bench on the core's extraction at every corner
(doc/layout.rst, section 8).

| Row               | Limit        | Worst figure | Where   |
|-------------------|--------------|--------------|---------|
| core_weight_error | 0.25 LSB max | 0.243 LSB    | tt      |
| core_full_scale   | 3 % max      | 2.56 %       | ff_hot  |
| core_method_check | 3 % max      | 0.23 %       | tt      |

With every supply counted (VDDA, VREF, the arrays' VDDD drivers and the
sequencer), RADEL draws 24.3 uW at 320 kS/s and 4.47 uW at 40 kS/s at
tt, a Walden figure of merit of 88.2 fJ per conversion step in fast mode,
from the transistor sine (datasheet, section 7).

switch_droop misses the plan's 0.25 LSB at ff_hot. The core adds the gate
leakage of the comparator's thin-oxide input pair to the switches' own, which
gave 0.228 LSB on the leaf pairs. Narrowing the pair from 18u/1u to 12u/1u
brought the core from 0.283 to 0.266 LSB, and the row stands on
signoff/pending. The droop runs with PD high, because the preamplifier's tail
turning on after the hold begins takes a steered channel charge from one top
plate, which the converter benches hold. On the flat core VDDA is one pin, so
power_fast and power_slow read VDDA, VREF and the arrays' VDDD of the core at
every corner, and the block shares come from the leaf blocks on pins of their
own at tt (power_blocks_fast and power_blocks_slow).

The crosstalk rows judge each channel's code resolved below one LSB from the
top-plate residue after the last capacitor (crosstalk_fine_lsb), which shows
a droop growing towards the limit. The whole-code difference, printed beside
it as crosstalk_lsb, is 0 at both crossings.

The comparator noise splits into 125.4 uV from the preamplifier and 30.5 uV
from the latch at ff_hot (115.8 and 28.9 uV at tt). Each drawn block has a
configuration of its own, which passes DRC, LVS and its row on the extracted
netlist in the same run, with SIGNOFF PASS: signoff/bias.toml (bias_startup),
signoff/comparator.toml (decision_time), signoff/cdac.toml (dac_weight_error,
0.042 LSB at most against 0.25), signoff/sample_switch.toml (switch_track)
and signoff/radel_core.toml (DRC, LVS, its LEF, the core rows and its planted
fault). The layouts are described in doc/layout.rst.
The model bench simulates the blocks at each corner and mismatch sample
before it runs the real-number model, and takes each side's Cp and Ct from
the core bench on the extracted core. The agreement bench compares the model
with the transistor fast staircase on the extracted core (doc/model.rst).
Every planted fault is caught in the same run: the bias start-up injector and
half of the DAC's capacitor 6 in circuits, a floating dummy gate in the bias
layout, a unit of the DAC's capacitor 8 on capacitor 7's strap in the array
layout, the valid flag left out of the sequencer's reset, and the core's
DN[8:7] lines left uncrossed. The datasheet is doc/datasheet.rst. The long
decks run the RTL in Icarus through d_cosim, and pd_current runs the
gate-level logic. Open items are listed in signoff/pending. Design failures
and their fixes are in doc/failures.rst, the design-review table in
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
make model         # block decks and the model at typical, about 3 minutes
make conversion    # the transistor sine record at typical, about 18 minutes
make agreement     # transistor fast staircase against the model, about 5 minutes
make logic_bench   # logic bench around the model and the reset test
make flow          # sar_logic through the stock OpenROAD flow and its VDDD power at both rates, about 1 minute
```

The times are those of one run of each target alone at commit 1b7522f on the
8-core machine of doc/cpu_time.rst (model 151 s, agreement 305 s, flow 74 s;
the sine record 18.0 minutes through `signoff sim`, section 3 there).

The leaf schematics are in cells/, the assemblies in netlist/, the benches in
benches/, the layout scripts in layout/, the real-number model and its Tcl in
model/, the flow's scripts in flow/, and scripts/ holds the measurement and
plot scripts that the benches share.

`make model` is the quick look at a conversion: it simulates the blocks at
the corner given as `CORNER` (tt by default), then converts a 4096-sample sine
in each mode and a ramp with the real-number model (doc/model.rst). The long
targets print a line as each run starts and ends, since signoff prints
nothing while ngspice runs.

`make signoff` runs `signoff run signoff/radel.toml` on every bench at every
corner, as CI does, and CI also runs signoff/comparator.toml,
signoff/bias.toml, signoff/cdac.toml, signoff/sample_switch.toml and
signoff/radel_core.toml, which check the drawn blocks and the drawn core
(DRC, LVS, the core's LEF and their rows on the extracted netlists).
CI starts the converter's run first and gives the runs jobs (`signoff run -j`)
that add up to the machine's physical cores, never more than `nproc` and two
where it gives two or more. Each bench of signoff/radel.toml has a time-out of
at least three times its measured run (doc/cpu_time.rst). Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
on signoff/pending, the list of what is not met or not built yet, which CI
prints.

The layouts are written to build/layout/ by `make layout`, which `make all`
runs, together with the core's LEF (build/layout/radel_core.lef). `make
plots` redraws doc/layout_bias.png, doc/layout_comparator.png,
doc/layout_cdac.png, doc/layout_sample_switch.png, doc/layout_radel_core.png
and doc/layout_sar_logic.png from them with layout/png.py, and the datasheet's curves from the last
`signoff run` with scripts/plots.py. `make couplings` extracts the core and
lists each top plate's largest couplings and its couplings to both inputs
(doc/layout.rst). `make crossings` runs the block benches and the slow
staircase at the range crossings that the locked corners leave out
(doc/crossings.rst).
