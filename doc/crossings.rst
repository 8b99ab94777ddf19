=====================
RADEL range crossings
=====================

1. Runs
=======

Each block bench was run once outside CI at the crossings that the
specification's ranges allow but the locked corners leave out, and the slow
staircase at ss_cold with 1.32 V. All figures come from ``make crossings`` at
commit 035e215, with the four analog blocks extracted (capacitance only) and
the comparator and bias at the power-cut design point. The two settling
benches were added to the target and to crossings/passives.toml after that
run, and their figures come from the same commands run at the same commit
(``signoff sim`` with the target's arguments, and with a copy of
crossings/passives.toml that lists them). ``make crossings`` repeats every
run below.

These runs predate the drawn core and the comparator's 12u/1u input pair
(doc/design_review.rst, U4), and ``make crossings`` has not been run since.
The preamplifier gain at ff_hot with 1.08 V, the crossing nearest its limit,
is a row of signoff/radel.toml and was run on the 12u/1u pair in the CI run
named in the README (5.41 in fast mode at 0.72 V).

The crossings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Crossing
     - Corner
     - How it was run
   * - Slow and cold, high supply
     - ss_cold, 1.32 V
     - ``signoff sim signoff/radel.toml BENCH --corner ss_cold --at vdd=1.32
       --at vddd=1.32``
   * - Fast and hot, low supply
     - ff_hot, 1.08 V
     - ``signoff sim signoff/radel.toml BENCH --corner ff_hot --at vdd=1.08
       --at vddd=1.08``, and project rows in signoff/radel.toml
   * - Slow transistors, fast passives
     - ss_bcs_cold
     - mos_ss with bcs resistors and capacitors, -20 C, 1.08 V, in
       ``signoff run crossings/passives.toml``
   * - Fast transistors, slow passives
     - ff_wcs_hot
     - mos_ff with wcs resistors and capacitors, 85 C, 1.32 V, in the same
       run

2. Results
==========

The figures of each bench at each crossing are given below. The limits are the
specification's where a row exists and the plan's budgets otherwise
(preamplifier gain 5, Ron spread 50 ohm, droop 0.25 LSB, DAC tau 3 ns, weight
error 0.25 LSB, tail delay above 0 ns). The ff_hot figures at 1.08 V of the
staircases, the crosstalk bench and the preamplifier gains are project rows,
and come from the ``.ci/run`` of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 21 21

   * - Bench
     - ss_cold, 1.32 V
     - ff_hot, 1.08 V
     - ss_bcs_cold
     - ff_wcs_hot
   * - comparator_delay (ns)
     - 0.783
     - 0.788
     - 1.535
     - 0.485
   * - comparator_noise (uV)
     - 104.1
     - 136.0
     - 112.9
     - 121.5
   * - preamplifier gain, fast 0.6 / 0.72 V
     - 6.67 / 6.86
     - 5.81 / 5.64
     - 5.80 / 5.88
     - 6.73 / 6.53
   * - preamplifier gain, slow 0.6 / 0.72 V
     - 6.75 / 7.01
     - 6.14 / 5.83
     - 5.94 / 6.08
     - 7.11 / 6.88
   * - preamplifier settling, fast / slow (ns)
     - 66.2 / 438.7
     - 51.4 / 240.9
     - 53.6 / 352.4
     - 63.1 / 401.2
   * - bias_startup (ns)
     - 355.0
     - 390.4
     - 396.4
     - 406.9
   * - sample_switch Ron, spread (ohm)
     - 73.2, 16.4
     - 115.8, 27.5
     - 137.1, 47.5
     - 78.6, 11.6
   * - sample_switch droop (LSB)
     - 0.026
     - 0.229
     - 0.0003
     - 0.161
   * - sample_switch vdev_ratio
     - 1.044
     - 1.054
     - 1.089
     - 1.044
   * - cdac tau (ns)
     - 1.76
     - 1.22
     - 1.52
     - 0.99
   * - cdac weight error (LSB)
     - 0.035
     - 0.042
     - 0.043
     - 0.035
   * - tail_delay (ns)
     - 9.60
     - 11.28
     - not run
     - not run
   * - staircase_fast (LSB)
     - not run
     - 0.393
     - 0.393
     - 0.464
   * - staircase_slow (LSB)
     - 0.464, no order errors, headroom 0.312 V
     - 0.488
     - 0.393
     - 0.464
   * - crosstalk, whole codes (LSB)
     - not run
     - 0
     - 0
     - 0

Every block works at every crossing, and every row of the specification and
of the plan's budgets holds there but switch_device_voltage, which is out of
reach at the locked corners too (signoff/pending), so ``make crossings`` ends
with a failure on that row alone. Earlier cases are kept below:

- At ff_hot with 1.08 V the first circuit's preamplifier lost its gain near
  1.05 V common mode, and every slow-mode code read 0 or 1023. The split
  capacitors hold the common mode at 0.72 V or below, and the preamplifier
  keeps a gain of 5.64 there at the power-cut design point. On the way to that point
  the slow-mode gain at 0.72 V fell to 3.86 and then 4.93 there, before the
  slow load went to seven times the fast and the input pair to 18u/1u
  (doc/failures.rst). The staircases, the crosstalk
  bench and the preamplifier gains at this crossing are project rows in
  signoff/radel.toml.
- The sample_switch bench stopped with timestep too small at the first TRK
  edge at ss_cold with 1.32 V. The bench sets gmin to 1e-15.
- The Ron spread was 54.5 ohm at ss_bcs_cold on the schematic switch and
  56.9 ohm on its first drawing, against the plan's 50 ohm, because best-case
  passives shrink the bootstrap capacitor and lower the boost. A wider switch
  would put the droop at ff_hot over its budget, so the bootstrap capacitor
  went from 22 to 25 um square: 47.5 ohm at ss_bcs_cold, with the droop at
  ff_hot 0.228 LSB.
- The slow staircase at ss_cold with 1.32 V had not been run. It reads
  0.464 LSB with no order errors, and the top plates stay between 0.061 and
  1.008 V. It is met, so it is not kept as a row. The fast staircase and
  the sine are not run at this crossing, because their blocks all pass
  there.
