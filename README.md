# RADEL

RADEL is a 10-bit fully differential SAR ADC on IHP SG13G2 for a 16-channel
neural recorder. It converts at 320 kS/s for spike recording (sixteen
multiplexed channels of 20 kS/s) and at 40 kS/s for local field potentials. A
conversion begun 1 us after power-down ends already gives its settled code. A
bootstrapped NMOS switch pair samples onto the top plates of two binary-weighted
cap_cmim arrays with monotonic set-and-up switching. A resistor-loaded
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
| sample_switch | cells/sample_switch.sch       | Bootstrapped NMOS switch with cascoded gate pull-down |
| cdac          | cells/cdac.sch                | One side's 512-unit array, VREF drivers, dummy unit |
| comparator    | cells/comparator.sch          | Preamplifier, StrongARM latch, NAND SR latch        |
| bias          | cells/bias.sch                | Beta multiplier with rppd, start-up leg, PD, MODE   |
| sar_logic     | rtl/sar_logic.sv              | Sequencer, synthesised to sg13g2_stdcell            |
| radel_adc     | netlist/radel_adc.spice       | Assembly with gate-level logic                      |
| radel_adc_rtl | netlist/radel_adc_rtl.spice   | Assembly with the RTL in Icarus through d_cosim     |

## 2. Results

Every figure below comes from one whole `signoff run signoff/radel.toml`, as
`.ci/run` runs it, on the schematic netlists (no block is drawn yet). The worst
value over the corners that a row names is given, with the corner where it
fell. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and ff_hot
(1.32 V, 85 C), with five mismatch samples where a row asks for them.

| Row                | Limit        | Worst figure | Where         | Source    |
|--------------------|--------------|--------------|---------------|-----------|
| conversion_tt      | 56 dB min    | 60.48 dB     | tt            | schematic |
| staircase_fast     | 3 LSB max    | 0.583 LSB    | ss_cold       | schematic |
| staircase_slow     | 3 LSB max    | 0.464 LSB    | tt            | schematic |
| staircase_mismatch | 3 LSB max    | 0.464 LSB    | tt, 5 samples | schematic |
| monotonic_fast     | 0 max        | 0            | every corner  | schematic |
| monotonic_slow     | 0 max        | 0            | every corner  | schematic |
| decision_time      | 25 ns max    | 0.813 ns     | ss_cold       | schematic |
| comparator_noise   | 600 uV max   | 235.9 uV     | ff_hot        | schematic, .noise estimate |
| wake               | 3 LSB max    | 0 LSB        | every corner  | schematic |
| power_fast         | 80 uW max    | 38.19 uW     | tt            | schematic |
| pd_current         | 0.5 uA max   | 0.117 uA     | ff_hot        | schematic |
| bias_startup       | 500 ns max   | 250.5 ns     | ss_cold       | schematic |
| power_slow (stretch) | 15 uW max  | 6.31 uW      | tt            | schematic |
| offset (reported)  | none         | 0.526 LSB sigma | tt, 5 samples | schematic |
| model_sndr_fast, model_sndr_slow, model_dnl, agreement | see the specification | not measured | | model not built |
| logic_bench, logic_reset, flow_violations, flow_slack_slow, flow_slack_fast | see the specification | not measured | | not built |

The comparator noise splits into 228.6 uV from the preamplifier and 58.5 uV from
the latch at ff_hot (165.6 and 39.5 uV at tt). The long decks run the RTL in
Icarus through d_cosim, and pd_current runs the gate-level logic. Open items,
including the plan budgets that the circuit misses, are listed in
signoff/pending. Design failures and their fixes are in doc/failures.rst, the
design-review table in doc/design_review.rst, range crossings in
doc/crossings.rst and CPU times in doc/cpu_time.rst.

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
library), xschem, Icarus Verilog, Yosys, tclsh with tcllib, the IHP SG13G2 kit
under `PDK_ROOT`, and `signoff`, the project's sign-off command. Two commands do
all the set-up and run the work:

```
make conversion    # builds every view, converts the sine record at typical
make test          # builds every view, runs the Tcl and Icarus tests
```

`make signoff` runs `signoff run signoff/radel.toml` on every bench at every
corner, as CI does. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands on signoff/pending, the list of what is
not met or not built yet, which CI prints.
