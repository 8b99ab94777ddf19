# ==============================================================================
# constraint.sdc  sar_logic timing at the fast bit clock
# ==============================================================================

current_design sar_logic

# ------------------------------------------------------------------------------
# Bit clock
# ------------------------------------------------------------------------------
# 3.84 MHz is the fast mode. Slow mode runs the same logic at 480 kHz.

set period 260.4
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
# The comparator fires when CLK falls (CLKC rises) and its SR latch holds the
# decision until the next fall. The 50 ns budget covers the CLKC gate, the
# 25 ns decision time limit and the wiring, and still leaves 80 ns before the
# rising edge that captures it.

set comparator [get_ports {OUTP OUTN}]
set_input_delay -clock CLK -clock_fall -max 50.0 $comparator
set_input_delay -clock CLK -clock_fall -min 0.0  $comparator

# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------
# PD is the asynchronous reset. The host stops CLK while PD is high and lowers
# PD at least 80 % of a period ahead of the first edge, so the recovery check
# keeps that budget and the removal check is dropped.

set_input_delay -clock CLK -max [expr {0.2 * $period}] [get_ports PD]
set_input_delay -clock CLK -min 0.0 [get_ports PD]
set_false_path -hold -from [get_ports PD]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Every output must settle within 10 ns of the edge that launches it. The DAC
# then has 120 ns to settle before the comparator fires, and D is steady well
# before DONE rises half a period after it.

set rising_outputs [get_ports {TRK UPP[*] UPN[*] D[*]}]
set_output_delay -clock CLK -max [expr {$period - 10.0}] $rising_outputs
set_output_delay -clock CLK -min 0.0 $rising_outputs
set_output_delay -clock CLK -clock_fall -max [expr {$period - 10.0}] [get_ports DONE]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports DONE]

# CLKC is the clock itself on its way to the comparator, so it carries no
# output delay. Its gate delay is part of the comparator budget above.
