# RADEL

RADEL is a 10-bit fully differential SAR ADC on IHP SG13G2 for a 16-channel
neural recorder. It converts at 320 kS/s for spike recording (sixteen
multiplexed channels of 20 kS/s) and at 40 kS/s for local field potentials, and
it wakes from power-down within one conversion. A bootstrapped NMOS switch pair
samples onto the top plates of two binary-weighted cap_cmim arrays with
monotonic set-and-up switching. A resistor-loaded preamplifier drives a
StrongARM latch, and a beta multiplier biases the preamplifier. MODE switches
that bias, so the preamplifier tail falls by eight and its load rises by eight
in slow mode. Gain and output common mode stay put while power follows the
conversion rate.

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

RESULTS_TABLE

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
