=====================
RADEL bench CPU time
=====================

1. Measured times
=================

Each bench was run alone with ``signoff sim signoff/radel.toml BENCH --corner
CORNER --samples 0`` on one thread of this machine, timed with
``/usr/bin/time``. The table gives the CPU seconds of that run. A full
``signoff run`` runs every bench at each of its corners, five mismatch samples
of staircase_fast, and the planted fault's bench at every corner, spread over
the machine's cores.

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15

   * - Bench
     - Logic
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
   * - sine
     - RTL, d_cosim
     - 521
     - not run
     - not run
   * - staircase_fast
     - RTL, d_cosim
     - 61
     - 81
     - 71
   * - staircase_slow
     - RTL, d_cosim
     - 84
     - 100
     - 100
   * - wake
     - RTL, d_cosim
     - 42
     - 45
     - 37
   * - power_fast
     - RTL, d_cosim
     - 32
     - not run
     - not run
   * - power_slow
     - RTL, d_cosim
     - 21
     - not run
     - not run
   * - pd_current
     - gate level
     - not run
     - not run
     - 36
   * - comparator_delay
     - none
     - 15
     - not timed
     - not timed
   * - comparator_noise
     - none
     - 5
     - not timed
     - not timed
   * - bias_startup
     - none
     - 9
     - not timed
     - not timed
   * - sample_switch
     - none
     - 25
     - not timed
     - not timed
   * - cdac
     - none
     - 10
     - not timed
     - not timed

The staircase_fast figure at tt is the mean of three runs (nominal and two
mismatch samples, 183 s in all). Rows that the specification holds at one
corner are not run at the others, and "not timed" marks corners that were run
but not timed.

2. Solver settings
==================

The converter decks use Gear integration at ngspice's default relative
tolerance and a 20 ns output step, which also caps the internal step. At tt
the staircase_fast deck gave the same eight codes with reltol 1e-4 (151 s) as
with the default (81 s), and a 20 ns step cut that to 71 s, again with the same
codes. The slow-mode decks give the step limit explicitly.

3. Extracted blocks
===================

Once the comparator and the bias were drawn, every bench that holds them
simulates their extracted netlists (capacitance only). The block benches were
timed again at tt as in section 1, with both blocks extracted and the retuned
comparator, using ``/usr/bin/time`` on ``signoff sim signoff/radel.toml
BENCH --corner tt``. The times include signoff's own extraction, which takes a
few seconds.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25

   * - Bench
     - Schematic (s)
     - Extracted (s)
   * - comparator_delay
     - 15
     - 98
   * - bias_startup
     - 9
     - 34

The schematic times are those of section 1, taken on the first circuit's
comparator. The extracted netlists carry about 460 fF of wiring in the
comparator and 220 fF in the bias, split over many more nodes, and ngspice
takes smaller steps at the latch edges.

The whole ``.ci/run`` of commit 3fb195d on a clean clone, with both blocks
extracted in every configuration, took 18.3 minutes of wall time on 8 cores.
The spec check of ``signoff run signoff/radel.toml`` took 894 s of that, and
the runs of signoff/bias.toml and signoff/comparator.toml under 3 minutes
together. One
crosstalk deck takes 130 to 170 CPU-seconds, and signoff runs it once for each
of its two rows. The sample_switch deck takes 50 to 67 CPU-seconds.

4. Model, logic and flow
========================

The command benches were timed with ``/usr/bin/time`` on ``signoff sim
signoff/radel.toml BENCH --corner CORNER --samples 0``, one at a time or two
side by side, with the comparator and the bias extracted. The table gives the
CPU seconds of the whole command.

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15

   * - Bench
     - Content
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
   * - model
     - block decks, model in Icarus
     - 125
     - not timed
     - 136
   * - agreement
     - staircase_fast, block decks, model
     - not timed
     - 225
     - 242
   * - logic
     - two Icarus testbenches
     - under 1
     - not run
     - not run
   * - flow
     - stock OpenROAD flow, 2 cores
     - 61 (54 s wall)
     - not run
     - not run

Of the model bench, the block decks take about 100 s (the two decision decks
50 s, the two threshold searches 34 s) and the four model records about 25 s
(0.6 ms of CPU a conversion in Icarus, of which the 33792-conversion ramp
takes most). The model rows run at three corners with four mismatch samples.
The planted DAC fault runs the model bench at tt alone, once on a clean copy
and once on the faulted one.

The whole ``.ci/run`` of commit c8ea36b took 34 minutes: the sine record
(16.5 minutes) bounds the spec check of signoff/radel.toml, and the planted
faults start after it. The DAC fault then ran the model rows' twelve runs on
two cores in 14 minutes. A later run with the model and agreement benches
split over two processes each was stopped after 27 minutes, when its sine
record had taken 23 minutes and was still running.

The whole ``.ci/run`` of commit 6c89529, with the DAC fault at tt and the
three configurations side by side, took 23.6 minutes on 8 cores: the spec
check of signoff/radel.toml 1114 s, its faults 281 s, and signoff/bias.toml
and signoff/comparator.toml beside it. The run of commit ef13e21, which gives
the same figures, took 21.8 minutes (spec check 997 s, faults 298 s), and
that of commit 6f64f82, again with the same figures, 26.0 minutes (spec check
1204 s, faults 343 s).

5. Drawn array and switch
=========================

Once the DAC array and the sampling switch were drawn, every bench that holds
them simulates their extracted netlists, so all four analog blocks run
extracted. Each array side is then 512 unit cap_cmim instances, each a kit
subcircuit with its own series resistor and inner node, in place of eleven
strips. Every bench that holds the array was run at tt with ``/usr/bin/time``
on ``signoff sim CONFIG BENCH --corner tt --samples 0``, once with the array
from its schematic (unit instances, no wire loads) and once extracted, the
three other blocks extracted in both. The pairs ran six at a time on the 8
cores of this machine, at commit f1df787. The table gives the CPU seconds of
each command, which for staircase_fast, staircase_slow and crosstalk holds
the deck at tt and the deck at tt with 1.08 V.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15

   * - Bench
     - Array schematic (s)
     - Array extracted (s)
     - Change
   * - sine
     - 857
     - 925
     - +8 %
   * - staircase_fast
     - 251
     - 265
     - +6 %
   * - staircase_slow
     - 333
     - 363
     - +9 %
   * - wake
     - 58
     - 64
     - +10 %
   * - crosstalk
     - 452
     - 491
     - +9 %
   * - power_fast
     - 44
     - 48
     - +8 %
   * - power_slow
     - 45
     - 52
     - +16 %
   * - sample_switch
     - 80
     - 74
     - -8 %
   * - cdac
     - 16
     - 20
     - +25 %
   * - tail_delay
     - 28
     - 31
     - +10 %
   * - model
     - 105
     - 107
     - +2 %
   * - agreement
     - 199
     - 210
     - +6 %

The staircase_fast pair was run three at a time at commit 71be294, before the
comparator gained M53, and the same command on the eleven-strip array gave
226 s at commit 35016b0, so the unit instances cost about 11 % there and
their extraction 6 % more. The sine record took 786 s at tt with the eleven-strip
array and the schematic switch (commit 97e2ff8, comparator with M53, one
run), so drawing both blocks costs it about 18 %. The cdac figure includes
signoff's extraction of the array, about 4 s. The sample_switch bench reads lower extracted, which is
within the spread of runs that share the machine. pd_current runs at ff_hot
alone and was not timed here.

6. Whole run
============

The whole ``.ci/run`` of commit 3c58ef3 on a clean clone, with the four
analog blocks extracted in every configuration, took 21.2 minutes of wall
time on 8 cores and 131.4 minutes of user CPU time (1.2 minutes of system
time), as ``time bash .ci/run`` printed. That is within the 180 CPU-minutes
that keep a 2-core machine within 120 minutes. The spec check of
``signoff run signoff/radel.toml`` took 1025 s and its three planted faults
234 s. signoff/cdac.toml spent 141 s on its row and 127 s on its planted
fault, signoff/sample_switch.toml 387 s, signoff/comparator.toml 293 s and
signoff/bias.toml 121 s on theirs, all beside the converter's run at a lower
priority.
