=====================
RADEL bench CPU time
=====================

1. Jobs and time-outs
=====================

``.ci/run`` runs ``signoff run`` on signoff/radel.toml and on the four
drawn-block configurations, and the jobs of all runs at one time never exceed
the machine's cores, as ``nproc`` reads them. Each job is one ngspice process
on one thread, one Icarus model record or one OpenROAD flow on one core. The
rule is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Rule
   * - Jobs in all
     - Half of the cores and one more from four cores on, every core below
       four (5 on 8 cores, 3 on 4, 2 on 2)
   * - signoff/radel.toml
     - Starts first, with the jobs less a fifth of them (4 on 8 cores)
   * - Drawn blocks
     - bias, cdac, comparator and sample_switch one after another on that
       fifth, beside the converter's run. Where the fifth is under one job,
       they run after it on every job.

The sine record, the longest deck, is the first bench in signoff/radel.toml
and signoff starts it first.

Half of the cores and one more are used because the eight processors of the
machine that made these tables share four cores in pairs. A fixed hashing
load (``sha256sum`` of 1.5 GB of zeros) took 1.68 s alone, 1.69 s four at a
time and 2.64 s eight at a time. The decks behave alike: staircase_fast at
tt took 145 CPU-seconds alone and 204 with every processor busy, and the
sine record 961 and 1414. With every processor busy the sign-off runs alone
cost 180 CPU-minutes, the whole budget that keeps a 2-core machine within
120 minutes. Two clean-clone CI runs with six jobs then took 161 and 182
CPU-minutes, because the same decks ran up to 23 % slower in the second
(section 4), so the jobs were cut to five.

Each bench of signoff/radel.toml sets its time-out (``minutes``) to three
times the longest CPU time of one of its runs in section 2, rounded up to
five minutes, so a machine twice as slow per thread still meets every
time-out with a third of it to spare. The benches of the drawn-block
configurations keep signoff's default of 30 minutes, over twelve times their
longest run.

2. Deck times
=============

Three whole runs on this machine give the times below. The first is one
``signoff run -j 5 signoff/radel.toml`` of commit 83f94e1, with the four
drawn-block configurations run one after another with ``-j 2`` beside it and
a sine record on the last processor, so every processor was busy. The other
two are the clean-clone ``.ci/run`` of commits cc7b5ba and 99b7d65 (section
4), with six jobs. In each the CPU time of each process was read from /proc
every two seconds and summed by run folder. The table gives the longest run
of each bench in CPU-seconds and the time-out taken from the longest of the
three. A time differs by up to 35 % between the runs, because it depends on
which decks share a core with it and on the machine.

.. list-table::
   :header-rows: 1
   :widths: 22 22 16 16 14

   * - Bench
     - Every processor busy (s)
     - CI, cc7b5ba (s)
     - CI, 99b7d65 (s)
     - Time-out (min)
   * - sine
     - 1414 (tt, with buffers)
     - 982
     - 1209
     - 75
   * - agreement
     - about 280
     - about 380
     - about 370
     - 20
   * - crosstalk
     - 252
     - 344
     - 315
     - 20
   * - staircase_slow
     - 323
     - 270
     - 276
     - 20
   * - staircase_fast
     - 228
     - 187
     - 191
     - 15
   * - model
     - about 145
     - about 135
     - about 170
     - 10
   * - sample_switch
     - 139
     - 111
     - 134
     - 10
   * - comparator_delay
     - 117
     - 71
     - 82
     - 10
   * - wake
     - 95
     - 75
     - 108
     - 10
   * - comparator_offset
     - 76
     - 89
     - 103
     - 10
   * - power_fast
     - 67
     - 58
     - 75
     - 5
   * - power_slow
     - 53
     - 75
     - 68
     - 5
   * - tail_delay
     - 31
     - 51
     - 41
     - 5
   * - pd_current
     - 50
     - 40
     - 53
     - 5
   * - cdac
     - 48
     - 34
     - 33
     - 5
   * - bias_startup
     - 28
     - 29
     - 31
     - 5
   * - comparator_noise
     - 14
     - 10
     - 12
     - 5
   * - flow
     - 58 wall, one core
     - 44
     - 44
     - 5
   * - logic
     - under 5
     - under 5
     - under 5
     - 5

The model and agreement benches run Icarus from the project's root, so
their Icarus time (320, 331 and 379 CPU-seconds over the fifteen model
records of a run) was shared out evenly. In the first run the converter's whole run
took 9695 CPU-seconds and 36.7 minutes of wall time on five jobs, 1905 s of
it for the specification rows and 294 s for the three planted faults. The
drawn blocks took 87 (bias), 252 (cdac), 324 (comparator) and 429
(sample_switch) CPU-seconds.

3. Sine record
==============

The sine record converts 64 samples in fast mode and costs 961
CPU-seconds at tt alone (``signoff sim signoff/radel.toml sine --corner
tt``). A profile of the running deck shows three quarters of the time in
the PSP transistor model's evaluation and its powers and logarithms, and
little in the matrix solution. The ways tried to cut it are listed below,
each run at tt with at most three other runs beside it.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 36

   * - Change
     - sndr_db
     - CPU (s)
     - Result
   * - None (commit 4f89765)
     - 59.126
     - 961
     - Memory grew to about 2 GB, because every node was kept
   * - Keep only the nodes that the record reads
     - 59.126
     - 966
     - Taken: 70 MB in place of 2 GB, the same figures
   * - Step limit of a bit period over 8 (32.6 ns)
     - 57.566
     - 971
     - Dropped: another figure and no gain
   * - Step limit of a bit period over 4 (65.1 ns)
     - 54.014
     - 941
     - Dropped: another figure
   * - KLU in place of the default solver
     - not finished
     - over 975
     - Dropped: slower
   * - No buffers on the outputs, which the RTL's ideal bridges drive
     - 59.126
     - 871
     - Taken: 10 % less than the 965 s of the record before it, run beside
       it, with the same sndr_db

The step limit stays at the 20 ns of every converter deck. It bounds the
step between the clock edges, while the edges themselves set most of the
101,678 time points, so a longer limit saved little and changed the figure.
The sine record now keeps only the nodes that it reads and has no output
buffers, and costs 871 CPU-seconds alone at tt with the same sndr_db of
59.126. The other converter decks keep their buffers, because their figures
were already established with them. The gate-level pd_current deck needs
them, since there the outputs are driven by real cells.

4. Whole run
============

The whole runs of ``.ci/run`` on a clean clone with an empty HOME are listed
below, with the times that ``time bash .ci/run`` printed. The first two ran
six jobs (the converter's run on five, the drawn blocks on the sixth), and
the third the five jobs of section 1. The third also missed the budget of
180 CPU-minutes, which stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 46

   * - Commit
     - Jobs
     - Wall (min)
     - User CPU (min)
     - Converter's run
   * - cc7b5ba
     - 6
     - 35.2
     - 161.1
     - rows 1762 s, faults 337 s, sine record 982 CPU-seconds
   * - 99b7d65
     - 6
     - 38.3
     - 182.2
     - rows 1984 s, faults 290 s, sine record 1209 CPU-seconds
   * - 0dcd41b
     - 5
     - 45.4
     - 183.6
     - all verdicts as in the first two

The second run changed only time-outs and documents, and gave the same
figures as the first, so its 13 % more CPU time comes from the machine. In the
first run the drawn blocks' rows took 68 s (bias), 88 s and 62 s for the
planted fault (cdac), 196 s (comparator) and 301 s (sample_switch).

5. Solver settings
==================

The converter decks use Gear integration at ngspice's default relative
tolerance and a 20 ns output step, which also caps the internal step. At tt
the staircase_fast deck gave the same eight codes with reltol 1e-4 (151 s) as
with the default (81 s), and a 20 ns step cut that to 71 s, again with the same
codes. These times were taken on the first circuit, with schematic blocks.
