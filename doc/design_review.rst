=======================
RADEL design review
=======================

1. Findings
===========

The plan was reviewed before design work started. Each finding below names the
failing case, the fix that the circuit carries and the bench that covers it.
Results are from the schematic, with the comparator and the bias extracted
once drawn. Row figures come from the ``.ci/run`` of commit 6f64f82 on a clean
clone, which the README quotes, and the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - With the preamplifier tail on at sampling, a large input steers the
       whole tail to one side, and a sign-dependent charge of 0.5 to 1.8 LSB
       moves onto the floating top plates by the last decision.
     - serious
     - TRK opens the tail switches and a PMOS equalizer holds both
       preamplifier outputs at VDDA, so the input pair sees the same state
       at sampling and at the last decision.
     - sine (conversion_tt); input_charge_fc of the model bench's charge
       sweep at every corner and sample; agreement at every corner
     - sine at tt: 59.35 dB against 56 dB, with the comparator and bias
       extracted. The sign-dependent charge is -0.02 to -0.05 fC at tt and
       ss_cold, within the plan's budget of 0.1 LSB times Ct (about
       1.2 fC), but -2.36 fC at ff_hot, twice the budget (pending list).
       The model takes the whole charge table, and agreement is 0.5 LSB rms
       at tt and ff_hot and 0 at ss_cold.
   * - R2
     - The first cycle 0 after a wake raised DONE with the reset code, the
       last conversion of a burst was never delivered and D changed on the
       rising edge of DONE.
     - serious
     - A valid flag, cleared by PD and set on the edge that ends cycle 11,
       gates D and DONE. DONE runs from the falling edge of cycle 0 to the
       falling edge of cycle 1.
     - logic_bench around the model (wake, burst end, bursts cut by PD,
       MODE under PD), logic_reset, tests/sar_logic.test, wake, order_errors
       of both staircases, and the planted fault valid_not_cleared
     - logic_bench 0 failures in 216 checks and logic_reset 0 unknown
       outputs. The planted valid flag outside the PD reset fails the logic
       bench. The Icarus test passes, with planted copies for a DONE without
       the valid flag and a DONE on the rising edge both caught.
       order_errors is 0 in both staircases at every corner.
   * - R3
     - With the logic as transistors, one 64-sample sine record costs 11 to
       80 CPU-minutes, and a slow deck with a 1 ns print step runs 225,000
       points.
     - serious
     - The converter decks run the RTL in Icarus through d_cosim with 100 ps
       bridge edges, and pd_current keeps the gate-level logic. Every deck
       sets its step. wake and power_fast were meant to keep the gate-level
       logic too, but stop there with timestep too small (doc/failures.rst).
     - doc/cpu_time.rst, CI wall time
     - The sine record takes 521 CPU-seconds at tt (doc/cpu_time.rst).
   * - R4
     - If the switch closes before the bottom plates fall, a top plate that
       sampled 0.15 V is pulled to -0.1 to -0.3 V.
     - moderate
     - TRK is the tracking flag gated by the NOR of every UP line, so it
       rises only after the lines clear.
     - top_min_v printed by sine, staircase_fast, staircase_slow and wake
     - Held in part. The top plates stay above VSS, but they dip below their
       sampled value for a few ns at cycle 0: 0.195 V in the sine record at
       tt (lowest input 0.199 V) and 0.104 to 0.111 V in the staircases
       (lowest input 0.206 V). The codes are unaffected, and the switch
       terminals stay within VDDA (doc/failures.rst).
   * - R5
     - The DAC and the preamplifier each had 100 ns of a 130 ns half cycle,
       so the residue in cascade was 0.12 LSB.
     - moderate
     - One chain budget of 0.1 LSB at 120 ns at ss_cold (DAC time constant
       3 ns, preamplifier 10 ns).
     - cdac and comparator_delay benches, staircase_fast at ss_cold
     - cdac bench at ss_cold: tau 1.60 ns and 0.0003 LSB left 120 ns after
       the bit edge (``signoff sim signoff/radel.toml cdac --corner
       ss_cold``). staircase_fast is 0 LSB at ss_cold in the whole run.
   * - R6
     - .noise at a DC point sees the StrongARM in reset or latched and adds
       nothing, so 0.14 to 0.2 mV of latch noise was left out.
     - moderate
     - comparator_noise prints the preamplifier share and the latch pair
       share at its start-of-evaluation bias, referred through the
       preamplifier gain.
     - comparator_noise at every corner; the model bench's noise deck,
       whose sum the model takes
     - At tt, 109.0 uV preamplifier and 30.0 uV latch, 113.0 uV in all, on
       the extracted comparator, and 124.0 uV at ff_hot. The model bench
       gives 103.6 to 124.8 uV in slow mode and 118.8 to 146.3 uV in fast
       mode over every corner and sample.
   * - R7
     - Start-up was shown in fast mode alone, although every slow burst
       starts from PD in slow mode with less current.
     - moderate
     - bias_startup is the worst of PD release and a VDDA ramp in both MODE
       states, against the settled current of the ramp case.
     - bias_startup at every corner, and the planted fault
       startup_injector_shorted
     - 350 ns at tt, 416 ns at ss_cold, 307 ns at ff_hot on the extracted
       bias and comparator. The planted fault, now drawn in the layout too,
       reads 2999.5 ns at tt and fails the row.
   * - R8
     - The boosted switch gate reaches 2.2 to 2.37 V against a bulk at VSS.
     - moderate
     - Terminal voltages are held to VDDA and the boosted well and bulk
       junctions are listed apart. The gate pull-down has a cascode.
     - switch_device_voltage and switch_junction_voltage rows (sample_switch
       bench), and switch_vg_max_v and switch_vds_max_v printed by the
       converter decks
     - The main switch holds: the sine record gives a worst gate voltage of
       1.130 V and a worst drain-source voltage of 0.846 V at tt (VDDA
       1.2 V), and 1.196 V and 0.844 V at ff_hot (VDDA 1.32 V, run
       ``signoff sim signoff/radel.toml sine --corner ff_hot``). The bootstrap
       devices do not: switch_device_voltage is 1.041 of VDDA at tt, 1.085
       at ss_cold and 1.039 at ff_hot, above VDDA during the track and hold
       edges, after three recorded attempts (doc/failures.rst, pending
       list). The junctions stay within twice VDDA (0.986 at ss_cold).
   * - S1
     - Nothing resets the logic when the supplies rise with PD low, so the
       counter, valid flag and UP registers start in arbitrary states and a
       DONE can deliver a code that no conversion produced.
     - moderate
     - PD must be held high until VDDA and VDDD have settled and be lowered
       before the first CLK edge. The README and the reset of rtl/sar_logic.sv
       state the rule, and every converter bench ramps its supplies with PD
       high.
     - every converter bench (supply ramp in benches/include/harness.spice)
     - Held for every bench run listed in the README.

2. Second review
================

The first circuit was reviewed once it had landed, from its netlists, benches
and one whole CI run. Each finding below names its failing case, the fix, the
run that covers it and its result. Row figures come from the ``.ci/run`` of
commit 6f64f82 on a clean clone, which the README quotes. Other figures name
their own run, and all come from the schematic unless marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - S2
     - With set-and-up switching the top plates ended near 1.04 V. At ff,
       85 C and VDDA 1.08 V the preamplifier had no gain above about 0.95 V
       common mode, and every slow-mode code read 0 or 1023.
     - serious
     - Capacitors 8 and 7 split in a VREF half and a VSS half, with each
       array's DN[8:7] wired to the other's UP[8:7]. The preamplifier was
       retuned for 0.6 to 0.72 V (36u/0.5u pair, 38u load segments).
     - staircase_fast_low_supply, staircase_slow_low_supply and the
       preamp_gain rows; comparator_delay and comparator_noise at 0.6 and
       0.72 V
     - staircase_slow_low_supply 0.405 LSB and staircase_fast_low_supply
       0.405 LSB with no order errors. Preamplifier gain 5.76 or more at the
       three corners and 5.09 at ff_hot with 1.08 V (fast mode, 0.72 V).
   * - S3
     - The off main switch leaked 1.15 LSB over a slow-mode hold at ff_hot
       with the next channel's voltage on the input.
     - moderate
     - An always-off copy of the main switch from the other side's input to
       each top plate (port VINX).
     - crosstalk_ff_hot, crosstalk_ff_hot_low_supply, switch_droop
     - crosstalk_lsb 0 at ff_hot and at ff_hot with 1.08 V, droop 0.244 LSB at
       ff_hot.
   * - S4
     - The sample_switch and cdac benches had no rows, so CI never ran them.
     - moderate
     - Project rows on every switch and DAC budget.
     - switch_* and dac_* rows at every corner
     - Every budget row met except switch_device_voltage (1.085 of VDDA at
       ss_cold), which stands on the pending list with three recorded
       attempts.
   * - S5
     - The staircase and wake decks found their first operating point only
       through ngspice's transient fallback.
     - minor
     - The input sources stood at their levels while every supply was at
       0 V. The inputs now ramp up with the supplies.
     - signoff's notes in the whole run
     - The note no longer appears for the converter decks. The cdac and
       crosstalk decks had the same fault and got the same fix. The
       sample_switch deck keeps the fallback, for the reason in
       doc/failures.rst.
   * - S6
     - The fast-mode preamplifier time constant is about 30 times shorter
       than the half cycle needs, at 30 uA.
     - note
     - None. The power row holds with margin.
     - power_fast
     - power_fast 36.5 uW at tt.
   * - S7
     - Each DAC bit is one cap_cmim strip, which no array could be drawn
       from.
     - note
     - None while the DAC is a schematic. Unit capacitors are to be repeated
       as instances when it is drawn.
     - none
     - Open, the DAC is not drawn.
   * - S8
     - The preamplifier tail turned on one gate delay after TRK fell, before
       the switch had opened, so the steered tail drew charge from a
       connected top plate.
     - moderate
     - The tail enable follows TRK_HOLD, a copy of TRK whose falling edge is
       delayed by a 0.5u/3u PMOS into a 54 fF cap_cmim.
     - sine (conversion_tt); a hand deck with the switch and comparator;
       the model bench's charge sweep at every corner
     - The tail turns on 6.7 ns (ff_hot) to 11.4 ns (ss_cold) after TRK
       falls, 6.4 to 10.6 ns after the switch is off. conversion_tt 59.35 dB
       at tt with the comparator and bias extracted. input_charge_fc is at
       most 2.36 fC in magnitude (ff_hot), and the model's SNDR, which
       carries the charge, is 59.29 dB or more in both modes.
   * - S9
     - With the top plates 0.9 V apart before the decisions on capacitors 8
       and 7, the dummy cancels little, about 0.35 LSB against 0.25.
     - moderate
     - The main switch and its dummy narrowed together from 14 to 11 um.
     - crosstalk rows, switch_droop, switch_ron_spread
     - Droop 0.244 LSB at ff_hot, Ron spread 48.6 ohm at ss_cold
       (sample_switch bench). The crosstalk codes never move, and the
       sub-LSB residue of the crosstalk bench is 0.014 LSB at ff_hot, because
       the droop is the same whichever channel follows.
   * - S10
     - At the return to the starting levels a top plate can overshoot its
       new input if the switch closes first.
     - minor
     - The decks print top_max_v and top_headroom_v (VDDA less the highest
       top-plate voltage).
     - top_plate_headroom_fast and top_plate_headroom_slow at every corner
     - top_plate_headroom 0.079 V at ss_cold (highest top plate 1.00 V with
       VDDA at 1.08 V, the sampled input itself), 0.20 V at tt and 0.32 V at
       ff_hot, in both modes.
   * - S11
     - The plan still said every bottom plate is at VSS at cycle 0 and in
       PD.
     - minor
     - The VREF halves sit at VREF in PD and return there at cycle 0.
     - pd_current at ff_hot, dac_leak
     - pd_current 0.128 uA at ff_hot, dac_leak 0.0045 uA at ff_hot.

3. Model parameters
===================

Every parameter of the model comes from a deck of benches/model/ run by the
model bench at each corner and mismatch sample, with the comparator and the
bias extracted (doc/model.rst). The figures below come from the same CI run,
over the twelve runs of the model rows. The budget column is the plan's.

.. list-table::
   :header-rows: 1
   :widths: 24 20 20 36

   * - Parameter
     - Deck
     - Budget
     - Result
   * - Bit capacitors, split halves, dummy, Cp
     - dac.sp
     - Cp under 3 % of gain
     - Cp over Ct 0.031 to 0.037
   * - Hold droop against level
     - droop.sp
     - 0.25 LSB over ten slow cycles
     - at most 0.043 LSB/us (ff_hot), about 0.9 LSB over ten slow cycles
       for one plate held alone, with no DAC stepping
   * - Comparator offset
     - threshold.sp
     - sigma 2 mV expected
     - -3.57 to 1.55 mV in fast mode
   * - Decision time against input
     - decision.sp
     - 10 ns at 1 mV
     - 0.47 to 1.60 ns at 1 mV, 2.4 ns at 31.6 uV at ss_cold
   * - Input-referred noise
     - noise.sp
     - 0.35 mV
     - 103.6 to 146.3 uV, .noise estimate
   * - Input charge against input
     - charge.sp, input_cap.sp
     - 0.1 LSB times Ct
     - sign-dependent part -0.02 to -2.36 fC, over the budget of about
       1.2 fC at ff_hot; input capacitance at INP with INN held 137.6 fF at
       ff_hot (hand run)
   * - Model SNDR error budget
     - model bench
     - 57.3 dB
     - 59.29 to 60.75 dB over both modes, every corner and sample

The droop table holds one plate with the other side's input on its dummy and
no DAC steps, so it is larger than the plan's budget row, which steps the
arrays and cancels in the difference (switch_droop 0.244 LSB at ff_hot). The
model applies it for the whole hold, which overstates the slow-mode loss at
ff_hot, and still meets model_sndr_slow.
