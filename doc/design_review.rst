=======================
RADEL design review
=======================

1. Findings
===========

The plan was reviewed before design work started. Each finding below names the
failing case, the fix that the circuit carries and the bench that covers it.
Results come from the four analog blocks extracted (capacitance only),
unless a figure says otherwise. Row figures come from the ``.ci/run`` of
commit 308dfc6 on a clean clone, which the README quotes and which gave
every row figure of the runs of commits 1b7522f and 3c58ef3 again, and the
others name their own run.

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
     - sine at tt: 59.13 dB against 56 dB. The sign-dependent charge is
       0.074 to 0.096 fC over every corner and sample, within the plan's
       budget of 0.1 LSB times Ct (about 1.2 fC), since M53 holds the
       preamplifier's common source at VDDA while the tail is off (it was
       -2.36 fC at ff_hot before, doc/failures.rst). The model takes the
       whole charge table, and agreement is 0.35 LSB rms at tt and ff_hot
       and 0.71 at ss_cold.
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
     - The sine record takes 1076 CPU-seconds at tt alone
       (``signoff sim``) and 1178 in the CI run of
       commit 1b7522f, with the four blocks extracted. That whole run took
       31.1 minutes and 182.4 CPU-minutes on 8 cores, over the budget of
       180, and the run of commit 308dfc6 27.7 minutes and 169.8, so the
       budget stands on the pending list. Every bench has a time-out of at
       least three times its run in the first (doc/cpu_time.rst).
   * - R4
     - If the switch closes before the bottom plates fall, a top plate that
       sampled 0.15 V is pulled to -0.1 to -0.3 V.
     - moderate
     - TRK is the tracking flag gated by the NOR of every UP line, so it
       rises only after the lines clear.
     - top_min_v printed by sine, staircase_fast, staircase_slow and wake
     - Held in part. The top plates stay above VSS, but they dip below their
       sampled value for a few ns at cycle 0: 0.181 V in the sine record at
       tt (lowest input 0.199 V) and 0.095 to 0.116 V in the fast staircase
       (lowest input 0.206 V). The codes are unaffected, and the switch
       terminals stay within VDDA (doc/failures.rst).
   * - R5
     - The DAC and the preamplifier each had 100 ns of a 130 ns half cycle,
       so the residue in cascade was 0.12 LSB.
     - moderate
     - One chain budget of 0.1 LSB at 120 ns at ss_cold (DAC time constant
       3 ns, preamplifier 10 ns).
     - cdac and comparator_delay benches, staircase_fast at ss_cold
     - cdac bench at ss_cold on the extracted array: tau 1.79 ns and
       0.0014 LSB left 120 ns after the bit edge. staircase_fast is
       0.40 LSB at ss_cold in the whole run.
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
       gives 101.7 to 122.8 uV in slow mode and 118.6 to 145.1 uV in fast
       mode over every corner and sample.
   * - R7
     - Start-up was shown in fast mode alone, although every slow burst
       starts from PD in slow mode with less current.
     - moderate
     - bias_startup is the worst of PD release and a VDDA ramp in both MODE
       states, against the settled current of the ramp case.
     - bias_startup at every corner, and the planted fault
       startup_injector_shorted
     - 354 ns at tt, 420 ns at ss_cold, 309 ns at ff_hot on the extracted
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
       1.150 V and a worst drain-source voltage of 0.835 V at tt (VDDA
       1.2 V). The sine record runs at tt alone in CI. The bootstrap devices
       do not: switch_device_voltage is 1.043 of VDDA at tt, 1.073 at
       ss_cold and 1.043 at ff_hot on the extracted switch, above VDDA
       during the track and hold edges, after three recorded attempts
       (doc/failures.rst, pending list). The junctions stay within twice
       VDDA (0.985 at ss_cold).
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
commit 3c58ef3 on a clean clone, which the README quotes, with the four
analog blocks extracted. Other figures name their own run.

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
     - staircase_slow_low_supply 0.667 LSB and staircase_fast_low_supply
       0.583 LSB with no order errors. Preamplifier gain 5.76 or more at the
       three corners and 5.09 at ff_hot with 1.08 V (fast mode, 0.72 V).
   * - S3
     - The off main switch leaked 1.15 LSB over a slow-mode hold at ff_hot
       with the next channel's voltage on the input.
     - moderate
     - An always-off copy of the main switch from the other side's input to
       each top plate (port VINX).
     - crosstalk_ff_hot, crosstalk_ff_hot_low_supply, switch_droop
     - crosstalk_fine_lsb, the residue figure that the rows judge, 0.030 LSB
       at ff_hot and 0.016 LSB at ff_hot with 1.08 V, and the whole-code
       crosstalk_lsb 0 at both. Droop 0.228 LSB at ff_hot.
   * - S4
     - The sample_switch and cdac benches had no rows, so CI never ran them.
     - moderate
     - Project rows on every switch and DAC budget.
     - switch_* and dac_* rows at every corner
     - Every budget row met except switch_device_voltage (1.073 of VDDA at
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
     - power_fast 36.8 uW at tt.
   * - S7
     - Each DAC bit is one cap_cmim strip, which no array could be drawn
       from.
     - note
     - Each capacitor is 2^k unit instances of 2.8 by 2.8 um, each its own
       mismatch draw, and the array is drawn (third review, T5 and T6).
     - dac_* rows, dac_weight_error of signoff/cdac.toml
     - Drawn, 512 units a side in 16 rows by 32 columns. The dac rows hold
       on the extracted array (unit 11.59 to 13.94 fF, gain error 1.45 % at
       most), and dac_weight_error reads 0.042 LSB at most.
   * - S8
     - The preamplifier tail turned on one gate delay after TRK fell, before
       the switch had opened, so the steered tail drew charge from a
       connected top plate.
     - moderate
     - The tail enable follows TRK_HOLD, a copy of TRK whose falling edge is
       delayed by a 0.5u/3u PMOS into a 54 fF cap_cmim.
     - tail_delay (benches/tail_delay.sp, a project row at every corner,
       both MODE states); sine (conversion_tt); the model bench's charge
       sweep at every corner
     - The tail is enabled 8.61 ns (ff_hot) to 15.22 ns (ss_cold) after the
       later switch's gate falls through its threshold, against a limit of
       0 ns. conversion_tt 59.13 dB at tt. input_charge_fc is 0.074 to
       0.096 fC, and the model's SNDR, which carries the charge, is
       59.37 dB or more in both modes.
   * - S9
     - With the top plates 0.9 V apart before the decisions on capacitors 8
       and 7, the dummy cancels little, about 0.35 LSB against 0.25.
     - moderate
     - The main switch and its dummy narrowed together from 14 to 11 um.
     - crosstalk rows, switch_droop, switch_ron_spread
     - Droop 0.228 LSB at ff_hot, Ron spread 42.3 ohm at ss_cold
       (sample_switch bench, extracted switch with the bootstrap capacitor
       at 25 um). The crosstalk codes never move, and the
       sub-LSB residue of the crosstalk bench is 0.014 LSB at ff_hot, because
       the droop is the same whichever channel follows.
   * - S10
     - At the return to the starting levels a top plate can overshoot its
       new input if the switch closes first.
     - minor
     - The decks print top_max_v and top_headroom_v (VDDA less the highest
       top-plate voltage).
     - top_plate_headroom_fast and top_plate_headroom_slow at every corner
     - top_plate_headroom 0.077 V at ss_cold (highest top plate 1.00 V with
       VDDA at 1.08 V, the sampled input itself), 0.19 V at tt and 0.31 V at
       ff_hot, in both modes.
   * - S11
     - The plan still said every bottom plate is at VSS at cycle 0 and in
       PD.
     - minor
     - The VREF halves sit at VREF in PD and return there at cycle 0.
     - pd_current at ff_hot, dac_leak
     - pd_current 0.131 uA at ff_hot, dac_leak 0.0044 uA at ff_hot.

3. Model parameters
===================

Every parameter of the model comes from a deck of benches/model/ run by the
model bench at each corner and mismatch sample, with the four analog blocks
extracted (doc/model.rst). The figures below come from the same CI run,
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
     - Cp over Ct 0.026 to 0.034
   * - Hold droop against level
     - droop.sp
     - 0.25 LSB over ten slow cycles
     - at most 0.036 LSB/us (ff_hot), about 0.75 LSB over ten slow cycles
       for one plate held alone, with no DAC stepping
   * - Comparator offset
     - threshold.sp
     - sigma 2 mV expected
     - -0.13 to 3.62 mV in fast mode
   * - Decision time against input
     - decision.sp
     - 10 ns at 1 mV
     - 0.46 to 1.60 ns at 1 mV
   * - Input-referred noise
     - noise.sp
     - 0.35 mV
     - 101.7 to 145.1 uV, .noise estimate
   * - Input charge against input
     - charge.sp, input_cap.sp
     - 0.1 LSB times Ct
     - sign-dependent part 0.074 to 0.096 fC, within the budget of about
       1.2 fC; input capacitance at INP with INN held 137.6 fF at ff_hot
       (hand run, before M53)
   * - Model SNDR error budget
     - model bench
     - 57.3 dB
     - 59.37 to 60.65 dB over both modes, every corner and sample

The droop table holds one plate with the other side's input on its dummy and
no DAC steps, so it is larger than the plan's budget row, which steps the
arrays and cancels in the difference (switch_droop 0.228 LSB at ff_hot). The
model applies it for the whole hold, which overstates the slow-mode loss at
ff_hot, and still meets model_sndr_slow.

4. Third review
===============

The plan for drawing the DAC array and the sampling switch, and for cutting
the comparator's power to what settling needs, was reviewed against the
specification and the built circuit. The findings are listed below. T4 to T6
give figures from the ``.ci/run`` of commit 3c58ef3 on a clean clone, and
T1 to T3 and T7 from the ``.ci/run`` of commit 035e215, both on the extracted
blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - T1
     - The power budgets were beyond reach with the bias of the first
       circuit. Fast mode split into about 29.9 uW of preamplifier, 4.8 uW
       of bias and 1.8 uW of latch, switches and VREF, so a fifth of the
       tail gave 12.6 uW against 12, and slow mode about 2.8 uW, of which
       the bias was 1.8. A lower bias current would slow the bias start-up.
     - serious
     - The bias runs at one level in both modes (0.5 uA out, four units of
       its PMOS mirror), and MODE switches only the comparator's tail
       mirror, 3 units in slow mode and 24 in fast mode against a 2-unit
       diode. The tail is 6 uA in fast mode and 0.75 uA in slow mode.
     - power_fast_budget (12 uW), power_slow_budget (3 uW), power_fast,
       power_slow, bias_startup and wake at every corner
     - 10.57 uW fast and 2.72 uW slow at tt, VDDA and VREF, against 36.8
       and 6.13 uW before. bias_startup 436.2 ns at ss_cold, wake 0 LSB at
       every corner.
   * - T2
     - The settling budget was wrong. At a fifth of the current the rppd
       load and its own capacitance give a time constant of about 2.9 ns in
       fast mode, so recovery from a saturated output to 0.1 LSB takes about
       19 ns, not 10. Slow mode has about 55 ns and 360 ns.
     - serious
     - Section 4's chain stands: settled 120 ns after the CLK rise in fast
       mode and 950 ns in slow mode. A comparator bench steps the input
       from full scale at the CLK rise and measures both modes.
     - preamp_settling_fast and preamp_settling_slow at every corner
       (comparator_settling_fast, comparator_settling_slow); staircases
     - 65.2 ns and 429.9 ns at ss_cold, with a 1 kohm source into 5.9 pF
       that is itself slower than the array.
   * - T3
     - rhigh loads against an rppd bias resistor would make the gain follow
       two resistors of different temperature coefficients, about 4.4 at
       ff_hot.
     - serious
     - The loads stay rppd: 190 um a side in fast mode, seven times that in
       slow mode, in 47.5 um strips. The slow load is seven and not eight
       times the fast, and the input pair is 18u/1u, because the slow-mode
       pair deeper in weak inversion lost its drain headroom at 0.72 V
       (doc/failures.rst).
     - preamp_gain rows at every corner and at ff_hot with 1.08 V
     - 5.64 at worst (ff_hot, 1.08 V, fast, 0.72 V). comparator_noise
       122.5 uV at ff_hot against 124.0 uV before, so the noise stayed
       near its old value at a fifth of the current.
   * - T4
     - The hold droop was 0.244 LSB against 0.25 on the schematic. An
       unmatched coupling of 0.036 fF from VIN and from VINX to the top
       plate uses the rest (0.165 LSB per fF with a reversed full-scale next
       channel), and less than a micron of unmatched Metal1 gives that.
     - serious
     - The main device and its dummy are one eight-finger device about one
       shared VOUT diffusion, with VIN and VINX leaving as mirror images and
       their Metal3 columns carried to the same height.
     - switch_droop, crosstalk_ff_hot and crosstalk_ff_hot_low_supply on
       the extracted switch; switch_track of signoff/sample_switch.toml
     - VIN and VINX each couple 2.6302 fF to VOUT. switch_droop 0.228 LSB
       at ff_hot, crosstalk 0.030 LSB at ff_hot and 0.016 LSB at ff_hot with
       1.08 V from the residues (0 whole codes) in the run of 3c58ef3,
       switch_track 0.005 LSB at most. The main device and the dummy were
       not narrowed. The bootstrap capacitor went from 22 to 25 um square
       for the Ron spread at ss_bcs_cold (doc/crossings.rst).
   * - T5
     - If capacitors 4 to 0 shared the centre columns with their straps
       passing units of other capacitors under TOP, each crossing under a
       TopMetal1 TOP strip would add about 0.23 fF to that bit alone, and a
       capacitor-0 strap under 13 rows would pass the 0.25 LSB weight row.
     - serious
     - Capacitors 4 to 0 and the dummy sit in the two centre columns next to
       the foot, with capacitor 0 in row 0, their straps run down lanes in a
       gap between the centre columns, and TOP's TopMetal1 lies over the MIM
       plates only.
     - dac_weight_error on the extracted array, signoff/cdac.toml
     - 0.040, 0.036 and 0.042 LSB at tt, ss_cold and ff_hot against 0.25.
       The largest errors are capacitor 7 (+0.042) and capacitor 8 (-0.027).
       Capacitors 4 to 0 stay within 0.015 LSB.
   * - T6
     - The kit's LVS merges parallel cap_cmim units and compares their summed
       size within 1 %, so a unit wired to the wrong capacitor can match.
     - note
     - The weight-error row on the extracted array is the check, and a
       planted layout fault puts one unit of capacitor 8 on capacitor 7's
       strap.
     - cdac_unit_on_bit7_strap, a [[fault]] of signoff/cdac.toml on
       dac_weight_error
     - The faulted array reads 1.035 to 1.041 LSB and misses the row at
       every corner. This particular slip also fails LVS, because capacitor
       7's VSS half grows by 1.6 %, past the 1 % of the kit's setup.
   * - T7
     - In the extracted comparator the INN column ran the cell's height
       beside TRK (8.17 fF) and INP beside MODE (8.23 fF), so each TRK edge
       kicked TOPN alone by about 1.5 mV. The preamplifier outputs were
       unequal too (AMP_P 27.2 fF against AMP_N 24.6 fF).
     - moderate
     - Each input column stands between two VSS shield columns, and the
       columns, tracks and devices about AMP_P and AMP_N were rearranged so
       stray tracks cross both sides or neither.
     - extracted couplings in doc/layout.rst; comparator_offset, offset
     - INP and INN couple 0 fF to TRK, MODE and CLKC. Their totals are
       16.62 and 16.58 fF, and AMP_P and AMP_N 19.70 and 19.57 fF.
       Offset 1.70 mV sigma over five samples at tt (2.01 mV before).

5. Fourth review
================

The plan for drawing the analog core as one cell was reviewed against the
specification, the built blocks and the sign-off tool's documentation. The
findings are listed below with the figures of the ``.ci/run`` of commit
708a196 on a clean clone, in which signoff/radel_core.toml ends SIGNOFF PASS
and every converter row simulates the core's flat extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - U1
     - The converter decks read v(xadc.xcore.xswitchp.g) and the top plates
       through an include. In the flat extraction these nets are
       xswitchp_g and topp, and sign-off renames inner nets only for an
       instance written in the deck itself, so every converter row would
       stop with "no such vector". Under a layout fault only top-cell
       labels survive.
     - serious
     - TOPP, TOPN, xswitchp_g and xswitchn_g are labelled on metal in the
       core's top cell, the decks probe the flat names, and each converter
       bench was run once with ``signoff sim`` on the extracted core before
       the core was listed in signoff/radel.toml.
     - every converter row; the core's planted fault
     - Every converter row runs on the extracted core. The cells.spice of a
       converter run holds the flat radel_core once. The planted fault
       (DN[8:7] lines not crossed) is caught by the core's LVS.
   * - U2
     - The droop depends on each top plate's coupling to its own input
       against the other input, which mirror symmetry does not equalize,
       and switch_droop ran on the leaf switches alone.
     - serious
     - Each input reaches its switch on one Metal2 track, VIN from the
       outer side and VINX from the corridor, 3.2 um either side of the
       VOUT riser, with VSS between the corridors and TOP. switch_droop runs
       on the extracted core at ff_hot, with and without 1.08 V, and the
       crosstalk rows judge crosstalk_fine_lsb.
     - coupling table in doc/layout.rst; switch_droop,
       switch_droop_low_supply, crosstalk rows
     - C(TOPP, VINP) = C(TOPP, VINN) = C(TOPN, VINN) = C(TOPN, VINP) =
       2.6529 fF. switch_droop reads 0.266 LSB at ff_hot, not met, and
       stands on signoff/pending. The extra droop over the leaf pairs
       (0.228 LSB) is the gate leakage of the comparator's input pair.
   * - U3
     - The model's DAC deck held each top plate with a source, which the
       core's inner TOP can't take, and summing extracted capacitors
       misses the devices.
     - serious
     - The core bench takes Ct from the charge that the inputs give while
       every UP line steps with the switches closed, and Cp from each
       side's full-scale step with the switch open, the bias running and
       the comparator clocked. The model and agreement benches run the
       same deck on the extracted core. A tcltest checks the arithmetic on
       a known Cp, and core_method_check adds 50 fF on TOPP.
     - core_method_check; agreement and model rows at every corner
     - The added 50 fF is found within 0.21 % on P, and N moves by
       -0.11 fF. Cp is 138.0 fF at tt, 122.2 fF at ss_cold and 155.1 fF at
       ff_hot.
   * - U4
     - dac_gain_error read 1.45 % only because the array bench loaded each
       top plate with a 30 fF stand-in, while the model's own Cp/Ct was
       already 3.0 % at tt.
     - serious
     - The stand-ins are gone, the core bench prints each side's
       shortfall, and the row core_full_scale holds it to 3 %. On the
       extracted core it read 3.105 % at ff_hot with the 18u/1u input
       pair, so the pair went to 12u/1u.
     - core_full_scale at every corner
     - 2.08 % at tt, 1.69 % at ss_cold and 2.56 % at ff_hot.
   * - U5
     - The array bench converted with P always higher, so UPP[6:0] never
       stepped, and a TOPP-to-TOPN Cp difference is sign-dependent.
     - serious
     - The core bench converts in both signs and prints each capacitor's
       P-driven step against its N-driven step. At full scale the
       comparator's input capacitance, which grows as a plate nears
       1.05 V, made capacitor 8 read 1.0 LSB short, a smooth bend of the
       transfer that the sine and staircase rows judge. The weights are
       therefore taken from conversions that start half an LSB either side
       of zero, whose plates stay near the common mode, as they are at
       every code threshold, and the full-scale figure is printed beside
       them.
     - core_weight_error at every corner
     - 0.243 LSB at tt (capacitor 7), 0.165 at ss_cold and 0.141 at
       ff_hot. P against N differs by at most 0.010 LSB. The full-scale
       conversions read 0.63 LSB at tt.
