=======================
RADEL design review
=======================

1. Findings
===========

The plan was reviewed before design work started. Each finding below names the
failing case, the fix that the circuit carries and the bench that covers it.
Results are from the schematic. Row figures come from the whole
``signoff run signoff/radel.toml`` that the README quotes, and the others name
their own run.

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
     - sine (conversion_tt); the model's DC sweep and agreement are not
       built yet
     - sine at tt: 60.5 dB against 56 dB. Agreement and the model's
       input-charge figure stay on the pending list.
   * - R2
     - The first cycle 0 after a wake raised DONE with the reset code, the
       last conversion of a burst was never delivered and D changed on the
       rising edge of DONE.
     - serious
     - A valid flag, cleared by PD and set on the edge that ends cycle 11,
       gates D and DONE. DONE runs from the falling edge of cycle 0 to the
       falling edge of cycle 1.
     - tests/sar_logic.test (wake and burst-end cases), wake, order_errors
       of both staircases
     - The Icarus test passes, with planted copies for a DONE without the
       valid flag and a DONE on the rising edge both caught. order_errors is
       0 in both staircases at tt.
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
     - One chain budget of 0.1 LSB at 120 ns at ss_cold. The DAC time
       constant is 0.79 ns and the preamplifier's 0.45 ns in fast mode.
     - cdac and comparator_delay benches, staircase_fast at ss_cold
     - cdac bench at ss_cold: 0.0002 LSB left 120 ns after the bit edge
       (``signoff sim signoff/radel.toml cdac --corner ss_cold``), and
       staircase_fast at ss_cold 0.58 LSB.
   * - R6
     - .noise at a DC point sees the StrongARM in reset or latched and adds
       nothing, so 0.14 to 0.2 mV of latch noise was left out.
     - moderate
     - comparator_noise prints the preamplifier share and the latch pair
       share at its start-of-evaluation bias, referred through the
       preamplifier gain.
     - comparator_noise at every corner
     - At tt, 165.6 uV preamplifier and 39.5 uV latch, 170.3 uV in all.
   * - R7
     - Start-up was shown in fast mode alone, although every slow burst
       starts from PD in slow mode with less current.
     - moderate
     - bias_startup is the worst of PD release and a VDDA ramp in both MODE
       states, against the settled current of the ramp case.
     - bias_startup at every corner, and the planted fault
       startup_injector_shorted
     - 219 ns at tt, 250 ns at ss_cold, 239 ns at ff_hot. The planted fault
       reads 2999.5 ns at tt and fails the row.
   * - R8
     - The boosted switch gate reaches 2.2 to 2.37 V against a bulk at VSS.
     - moderate
     - Terminal voltages are held to VDDA and the boosted well and bulk
       junctions are listed apart. The gate pull-down has a cascode.
     - sample_switch bench (vdev_max_v, vbulk_max_v), and switch_vg_max_v and
       switch_vds_max_v printed by the converter decks
     - The main switch holds: the sine record gives a worst gate voltage of
       1.130 V and a worst drain-source voltage of 0.846 V at tt (VDDA
       1.2 V), and 1.196 V and 0.844 V at ff_hot (VDDA 1.32 V, run
       ``signoff sim signoff/radel.toml sine --corner ff_hot``). The bootstrap
       devices do not: vdev_max_v is 1.249 V at tt, 1.176 V at ss_cold and
       1.371 V at ff_hot, above VDDA during the track and hold edges
       (doc/failures.rst, pending list).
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
