=====================
RADEL bench CPU time
=====================

1. Jobs and time-outs
=====================

``.ci/run`` runs ``signoff run`` on signoff/radel.toml and on the four
drawn-block configurations, and the jobs of all runs at one time never exceed
the machine's cores. Each job is one ngspice process on one thread, one
Icarus model record or one OpenROAD flow on one core. The rule is given
below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Rule
   * - Jobs in all
     - The physical cores, as ``lscpu -p=core,socket`` lists them, never more
       than ``nproc`` and two where ``nproc`` gives two or more (8 on the
       machine of section 2, 4 on one of eight processors that share four
       cores in pairs, 2 on 2)
   * - signoff/radel.toml
     - Starts first, with the jobs less a fifth of them (7 on 8 cores)
   * - Drawn blocks
     - bias, cdac, comparator and sample_switch one after another on that
       fifth, beside the converter's run. Where the fifth is under one job,
       they run after it on every job.

The sine record, the longest deck, is the first bench in signoff/radel.toml
and signoff starts it first.

The jobs follow the physical cores and not the processors, because two
decks on the two processors of one core each run at little more than half
speed. On an earlier 8-processor machine whose processors share four cores
in pairs, a fixed hashing load (``sha256sum`` of 1.5 GB of zeros) took 1.68 s
alone, 1.69 s four at a time and 2.64 s eight at a time, and the sine record
ran 1.47 times slower with every processor busy than alone. The machine of
section 2 has eight cores of one processor each: the same load took 1.40 s
alone, 1.43 s four at a time and 1.40 s eight at a time.

Each bench of signoff/radel.toml has a time-out (``minutes``) of at least
three times the longest CPU time of one of its runs in section 2, so a
machine twice as slow per thread still meets every time-out with a third of
it to spare. The benches of the drawn-block configurations keep signoff's
default of 30 minutes, over fifteen times their longest run (118 s, the
sample_switch bench at ss_cold in signoff/sample_switch.toml).

2. Deck times
=============

The table gives the CPU time of each bench of signoff/radel.toml in the
clean-clone ``.ci/run`` of commit 035e215 on an 8-core machine (AMD EPYC,
one processor a core), run with an empty HOME and eight jobs: seven for the
converter's run, one for the drawn blocks. The CPU time of each process of
the clone was read from /proc every two seconds and summed by run folder;
a process that ended between two readings lost up to two seconds. This
machine runs one deck about 1.45 times slower per thread than the machine
of the earlier tables: ``signoff sim signoff/radel.toml wake --corner tt -j
1`` took 93 CPU-seconds against 64 at commit 1b7522f. The logic bench took
under 5 seconds.

.. list-table::
   :header-rows: 1
   :widths: 22 8 24 14 14 18

   * - Bench
     - Runs
     - Longest run, CPU-s (where)
     - All runs, CPU-s
     - Time-out (min)
     - Time-out over longest run
   * - sine
     - 1
     - 1396 (tt)
     - 1396
     - 75
     - 3.2
   * - staircase_fast
     - 9
     - 234 (tt, sample 2)
     - 1953
     - 20
     - 5.1
   * - staircase_slow
     - 4
     - 344 (ss_cold)
     - 1201
     - 25
     - 4.4
   * - crosstalk
     - 2
     - 335 (ff_hot)
     - 661
     - 25
     - 4.5
   * - agreement
     - 3
     - 311 (ss_cold)
     - 883
     - 30
     - 5.8
   * - model
     - 12
     - 131 (ss_cold, sample 4)
     - 1327
     - 15
     - 6.9
   * - sample_switch
     - 3
     - 105 (ss_cold)
     - 304
     - 10
     - 5.7
   * - wake
     - 3
     - 100 (ss_cold)
     - 288
     - 10
     - 6.0
   * - power_fast
     - 3
     - 76 (tt)
     - 212
     - 10
     - 7.9
   * - power_slow
     - 3
     - 66 (tt)
     - 189
     - 10
     - 9.1
   * - comparator_offset
     - 5
     - 67 (tt, sample 1)
     - 328
     - 10
     - 9.0
   * - tail_delay
     - 3
     - 47 (ss_cold)
     - 130
     - 5
     - 6.4
   * - pd_current
     - 1
     - 45 (ff_hot)
     - 45
     - 5
     - 6.7
   * - comparator_delay
     - 3
     - 42 (tt)
     - 121
     - 10
     - 14.3
   * - flow
     - 1
     - 37
     - 37
     - 5
     - 8.1
   * - cdac
     - 3
     - 31 (ff_hot)
     - 90
     - 5
     - 9.7
   * - bias_startup
     - 3
     - 18 (ss_cold)
     - 48
     - 5
     - 16.7
   * - comparator_noise
     - 4
     - 14 (tt)
     - 51
     - 5
     - 21.4
   * - comparator_settling_fast
     - 3
     - 9 (ss_cold)
     - 25
     - 10
     - 66.7
   * - comparator_settling_slow
     - 3
     - 7 (tt)
     - 18
     - 10
     - 85.7

The sine record took 1396 CPU-seconds against 1178 in the run of commit
1b7522f, and staircase_slow 344 against 261 at ss_cold, with the comparator
at a fifth of its current: its slower nodes take more time points. Every
time-out is still at least three times the longest run. The comparator
decks use KLU (section 5).

The agreement bench runs the transistor fast staircase again at each corner
beside the model. The drawn-block configurations took 74 (bias), 188 (cdac),
131 (comparator) and 321 (sample_switch) CPU-seconds by the same readings,
and the planted faults of the converter's run 274 seconds of wall time. The
converter's run took 9361 CPU-seconds in the folders read.

3. Sine record
==============

The sine record converts 64 samples in fast mode. It was run alone at tt
on the machine of section 2, before and after its cost was cut, with
``/usr/bin/time -v signoff sim signoff/radel.toml sine --corner tt -j 1``
and the four blocks extracted in both:

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Deck
     - sndr_db
     - User CPU (s)
     - Memory (MB)
     - Change
   * - Commit 6179017: every node kept, output buffers
     - 59.126
     - 1211
     - 2390
     - none
   * - Commit 1b7522f: only the nodes that the record reads, no output
       buffers
     - 59.126
     - 1076
     - 116
     - 11 % less time, a twentieth of the memory

The output buffers go because the RTL's ideal bridges drive the outputs in
this deck. The other converter decks keep their buffers, because their
figures were established with them, and the gate-level pd_current deck
needs them, since there the outputs are driven by real cells. Every
converter deck keeps only the nodes that it reads.

On the earlier 8-processor machine of section 1, three more changes to the
sine deck were run at tt with at most three other runs beside it, and
dropped:

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Change
     - sndr_db
     - Result
   * - Step limit of a bit period over 8 (32.6 ns)
     - 57.566
     - Dropped: another figure, and 971 CPU-seconds against 966 before
   * - Step limit of a bit period over 4 (65.1 ns)
     - 54.014
     - Dropped: another figure, and 941 CPU-seconds
   * - KLU in place of the default solver
     - not finished
     - Dropped: over 975 CPU-seconds when it was stopped

The step limit stays at the 20 ns of every converter deck. It bounds the
step between the clock edges, while the edges themselves set most of the
101,678 time points, so a longer limit saved little and changed the figure.
A profile of the running deck showed three quarters of the time in the PSP
transistor model's evaluation and its powers and logarithms, and little in
the matrix solution.

4. Whole run
============

The clean-clone runs of ``.ci/run`` with an empty HOME are listed below,
with the times that ``time bash .ci/run`` printed.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 12 14 22

   * - Commit
     - Machine
     - Jobs
     - Wall (min)
     - User CPU (min)
     - Verdicts
   * - 6179017
     - another 8-core machine, about twice as slow per thread as the machine
       of the earlier tables
     - up to 40
     - 49
     - 318
     - radel SIGNOFF FAIL (the sine record stopped at its 30-minute
       time-out); the drawn blocks PASS
   * - 1b7522f
     - section 2
     - 8
     - 31.1
     - 182.4 (1.5 system)
     - radel SIGNOFF OPEN, its one failing row on the pending list; bias,
       cdac, comparator and sample_switch SIGNOFF PASS
   * - 308dfc6
     - section 2
     - 8
     - 27.7
     - 169.8 (1.3 system)
     - as for 1b7522f, with every figure the same
   * - 035e215
     - section 2
     - 8
     - 29.1
     - 181.3 (1.4 system)
     - as for 1b7522f; the power cut changed the comparator's figures
   * - acbe318
     - section 2
     - 8
     - 31.4
     - 190.0 (1.4 system)
     - as for 035e215, with every figure the same
   * - bc1d694
     - section 2
     - 8
     - 32.5
     - 201.5 (1.5 system)
     - as for 035e215, with every figure the same
   * - 044cf71
     - section 2
     - 8
     - 42.2
     - 258.2 (1.5 system)
     - radel SIGNOFF FAIL (four of the model bench's twelve runs stopped
       with timestep too small); bias, cdac, comparator, radel_core and
       sample_switch SIGNOFF PASS
   * - 539e725
     - section 2
     - 8
     - stopped at 22
     - not read
     - stopped by hand once signoff/sample_switch.toml had failed at ff_hot
       (timestep too small, doc/failures.rst)
   * - 708a196
     - section 2
     - 8
     - 36.9
     - 217.0 (1.2 system)
     - radel SIGNOFF FAIL (the agreement bench's ss_cold decision deck
       stopped with timestep too small); bias, cdac, comparator, radel_core
       and sample_switch SIGNOFF PASS
   * - 59d9158
     - section 2
     - 8
     - 46.6
     - 275.8 (1.6 system)
     - radel SIGNOFF OPEN, its failing rows on the pending list; bias, cdac,
       comparator, radel_core and sample_switch SIGNOFF PASS

The run of 1b7522f used 182.4 CPU-minutes against the budget of 180, which
keeps a 2-core machine within 120 minutes. The run of 308dfc6, which changed
only a deck comment, a line of .ci/run that reads the cores and documents,
used 169.8 on the same machine, so the same work costs 7 % more or less from
one run to the next. With one run of two over it, the budget stands on the
pending list (ci_cpu_time). Its jobs ran on eight separate cores, and the
sine record took 1178 CPU-seconds there against 1076 alone, so sharing the
machine's memory added about a tenth to a deck. The largest cut that keeps
every figure is the agreement bench's own transistor staircase, which
repeats the staircase_fast runs at the same three corners (561 CPU-seconds,
9.4 minutes); it has not been made.

The run of 035e215 used 181.3 CPU-minutes. Its new benches (the two settling
decks, the power benches at ss_cold and ff_hot for the block shares, and the
sequencer's power in the flow bench) took about 6 minutes, and the
comparator's lower current lengthened the converter decks, while KLU cut the
comparator decks and the model bench (131 CPU-seconds a run against 171).
The runs of acbe318 and bc1d694, whose decks are those of 035e215, used
190.0 and 201.5, so the same decks cost 181 to 202 CPU-minutes from one run
to the next, and the budget stays on the pending list.

5. Solver settings
==================

The converter decks use Gear integration at ngspice's default relative
tolerance and a 20 ns output step, which also caps the internal step. At tt
the staircase_fast deck gave the same eight codes with reltol 1e-4 (151 s) as
with the default (81 s), and a 20 ns step cut that to 71 s, again with the same
codes. These times were taken on the first circuit, with schematic blocks.

The decks that hold comparators but no DAC array (comparator_delay,
comparator_offset, both settling decks, bias_startup and the model's
decision, threshold and charge decks) use KLU (``.option klu``). On the
extracted comparator of commit 035e215 a 700 ns run of comparator_delay at
ss_cold took 141 s with the default sparse solver, 111 s of it in
factorisation, and 19.5 s with KLU. The converter decks keep the default: a
12 us piece of staircase_slow at ff_hot took 16.9 s with it and 23.7 s with
KLU, and tail_delay, which holds both arrays, did not finish within its
5-minute time-out with KLU. The noise decks keep the default solver, since
KLU breaks ``.noise``.

6. Drawn analog core
====================

With radel_core listed with its layout, each converter deck simulates the
core's flat extraction. Each bench was run once a corner with ``signoff sim
-j 1`` on the machine of section 2, beside up to two other decks of the same
kind and the decks of other work, so the times compare only roughly with the
whole run of section 2. The table gives the CPU time of each bench's runs on
the drawn core against section 2.

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 14 14 14

   * - Bench
     - Runs
     - Longest run, CPU-s (where)
     - All runs, CPU-s
     - Section 2, CPU-s
     - Time-out (min)
   * - sine
     - 1
     - 1825 (tt)
     - 1825
     - 1396
     - 95
   * - staircase_fast
     - 9
     - 300 (ff_hot)
     - 2285
     - 1953
     - 20
   * - staircase_slow
     - 4
     - 431 (tt)
     - 1563
     - 1201
     - 25
   * - crosstalk
     - 2
     - 500 (ff_hot)
     - 992
     - 661
     - 30
   * - wake
     - 3
     - 144 (tt)
     - 380
     - 288
     - 10
   * - power_fast
     - 3
     - 116 (ss_cold)
     - 281
     - 212
     - 10
   * - power_slow
     - 3
     - 113 (ff_hot)
     - 291
     - 189
     - 10
   * - power_blocks_fast
     - 1
     - 82 (tt)
     - 82
     - none
     - 10
   * - power_blocks_slow
     - 1
     - 93 (tt)
     - 93
     - none
     - 10
   * - pd_current
     - 1
     - 56 (ff_hot)
     - 56
     - 45
     - 5
   * - sample_switch (core)
     - 4
     - 119 (ss_cold)
     - 289
     - none
     - 10
   * - sample_switch_leaf
     - 3
     - 105 (ss_cold)
     - about 315, three times ss_cold
     - 304
     - 10

Together these benches took about 8,450 CPU-seconds against 6,250 for the
same rows in section 2, about 37 CPU-minutes more, before the model and
agreement benches take the core too. The block shares add two runs at tt
(175 s), the droop on the core four (289 s), and the sine record 429 s. A
second core in the droop deck, with its input held, made that deck 202
CPU-seconds at ff_hot against 55 and read the same droop within 0.2 %, so it
was left out.

The clean-clone run of commit 044cf71, the first with every converter row on
the drawn core, used 258.2 CPU-minutes and 42.2 minutes. The per-process
readings of that run, summed by run folder as in section 2, give 236.9
CPU-minutes in all. The sine record took 1583 CPU-seconds, the model bench's
twelve runs 2988 (each now runs the core bench on the extracted core, about
100 s of it at full scale and as much again for the near-zero conversions that
the model does not read), the agreement bench 1387, and signoff/radel_core.toml
645. On a machine of two cores this is about 129 minutes, over the 120 that
the budget of 180 CPU-minutes keeps, and ci_cpu_time stays on the pending
list.
