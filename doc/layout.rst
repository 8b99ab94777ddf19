=============
RADEL layouts
=============

1. Drawing
==========

The bias generator and the comparator are drawn in Magic by one Tcl script
each (layout/bias.tcl, layout/comparator.tcl), which share the
placement and wiring procedures of layout/common.tcl. Every device is
placed by the kit's own Magic generator with its origin at a given point, and
its pin positions are read back from the generated cell's labels. Devices
stand in rows between tap rails. Gates leave a row upwards and sources and
drains downwards to channels of horizontal Metal2 tracks, crossed by Metal1
stubs with one via each. Metal3 columns join the channels. ``make layout``
writes build/layout/CELL.gds, and every port is labelled on metal in the top
cell.

Magic writes rppd without its EXTBlock layer (111/0). The scripts copy each
pSD shape of an rppd cell onto 111/0 in the written GDS, as the kit's PCell
draws it, because both the kit's DRC deck and the extraction need it.

The plots doc/layout_bias.png and doc/layout_comparator.png are made from the
GDS by layout/png.py (``make plots``, with the Python that carries the
klayout module).

2. Bias generator
=================

The PMOS mirror (M1, M2, M5, M6) is one row of seventeen 0.5u/1u units with a
dummy at each end, symmetric about its centre unit. The beta-multiplier pair
shares one row of twenty 2u/1u units: sixteen M4 units with the two M3 units
among them and a dummy at each end. R1 is fourteen 45.5 um rppd strips in
series (637 um in all), which LVS merges back into the schematic's one
resistor. The start-up leg, the power-down switches and the PD inverter fill
one PMOS and one NMOS row. The N-well is tied by three ntap rails and the
substrate by three ptap rails.

3. Comparator
=============

The block is mirrored about its vertical centre line, with the P side
(AMP_P, DRAIN_P, LATCH_P, OUTP) on the left. From the top down it holds the
load resistors, the PMOS row of MODE switches, equalizer, enable logic and
TRK delay, the input quad, the tail switches, the tail mirror rows and the
latch. Each load is a chain of eight 38 um rppd strips (R3 to R9, then R1),
and the two chains alternate strip by strip, so one is the mirror image of
the other. The input pair is a common-centroid quad of 4.5u/0.5u units, ABBA
over BAAB with two units a letter and a dummy at each end of both rows. The
tail mirrors (M4, M15 and the IBIAS diode M5) are four rows of 1u/2u units,
each with a dummy at each end. The StrongARM input pair, its cross-coupled
pairs, the reset switches, the buffers and the NAND SR latch are mirrored
pairs, and the cross-coupled gates cross the axis on two tracks of equal
length. The latch tail M20 is split into two halves about the axis. The
delay capacitor C10 (6 um by 6 um cap_cmim) stands left of the input quad.

4. Results
==========

The figures below come from ``signoff run signoff/bias.toml`` and ``signoff
run signoff/comparator.toml`` in the ``.ci/run`` of commit 3fb195d on a clean
clone, on the extracted netlists (capacitance only).
The kit's KLayout deck finds no violation in either block.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Bias generator
     - Comparator
   * - Size
     - 76.1 x 46.4 um (3562 um2)
     - 49.0 x 160.6 um (7869 um2)
   * - LVS
     - 18 devices and 5 ports match
     - 69 devices and 11 ports match
   * - Wiring capacitance
     - 221 fF
     - 459 fF

The bench rows are given below for each corner. Both benches hold the two
extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row (limit)
     - tt
     - ss_cold
     - ff_hot
   * - bias_startup (500 ns max)
     - 350.4 ns
     - 415.6 ns
     - 306.9 ns
   * - decision_time (25 ns max)
     - 0.776 ns
     - 1.661 ns
     - 0.477 ns

5. Planted layout fault
=======================

tests/faults/bias_dummy_gate_floating.patch leaves the gates of the two end
dummies of the PMOS mirror row unconnected. LVS finds two extra devices and
two extra nets, so the lvs check fails.
