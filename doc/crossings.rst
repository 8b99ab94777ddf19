=====================
RADEL range crossings
=====================

1. Fast and hot at low supply
=============================

Each block bench, and the fast staircase, was run once outside CI at the ff_hot
corner (mos_ff, 85 C, bcs passives) with VDDA and VDDD at 1.08 V, using
``signoff sim signoff/radel.toml BENCH --corner ff_hot --at vdd=1.08 --at
vddd=1.08``. All figures come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Bench
     - Figures
     - Verdict
   * - comparator_delay
     - decision_ns 0.448
     - met (limit 25 ns)
   * - comparator_noise
     - preamplifier gain 5.58 at 0.6 V input common mode, 0.042 at 1.05 V
     - fails. The input pair leaves saturation at the top of the
       common-mode range, because the load drop grows with temperature
       while the supply is at its minimum. The bench stops on its own gain
       check, so no noise figure is printed
   * - bias_startup
     - settle_ns 272.7
     - met (limit 500 ns)
   * - sample_switch
     - ron_max_ohm 97.2, ron_spread_ohm 25.5, droop_lsb 0.118,
       droop_cross_lsb 1.154, vdev_max_v 1.170
     - Ron and droop budgets met. droop_cross_lsb and vdev_max_v miss as at
       the corners
   * - cdac
     - tau_ns 0.144, gain_error_pct 1.657, leak_ua 0.0013
     - met
   * - staircase_fast
     - err_lsb 0.452, order_errors 0, gain 1.0203
     - met without mismatch. With the preamplifier gain lost near 1.05 V, the
       last decisions rest on the latch alone, so its offset and noise are
       not divided down there

A shorter load (0.21 V drop in place of 0.26 V at 27 C) was tried and raised
the gain at that point only to 0.19, because at ff and 85 C the input pair's
gate-source voltage leaves too little room between a 1.05 V common mode and a
1.08 V supply for any useful load drop. The load was left as it was, and the
case stays on the pending list. A fix needs a lower top of the common-mode
range or a preamplifier with a PMOS input pair. Slow and cold is the ss_cold
corner itself, which CI runs. Passives against transistors (for instance mos_ss
with bcs resistors and capacitors) needs corners that the locked limits do not
define, and was not run.
