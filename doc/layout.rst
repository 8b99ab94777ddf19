=============
RADEL layouts
=============

1. Drawing
==========

The bias generator and the comparator are drawn in Magic by one Tcl script
each (scripts/layout_bias.tcl, scripts/layout_comparator.tcl), which share the
placement and wiring procedures of scripts/layout_common.tcl. Every device is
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
GDS by scripts/layout_png.py (``make plots``, with the Python that carries the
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

The figures below come from ``signoff run signoff/bias.toml``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - Area
     - 3562 um2 (76.1 x 46.4 um)
     - layout
   * - Wiring capacitance
     - 219 fF
     - extracted
   * - KLayout DRC
     - no violation
     - kit deck
   * - LVS
     - 18 devices and 5 ports match
     - netgen

3. Planted layout fault
=======================

tests/faults/bias_dummy_gate_floating.patch leaves the gates of the two end
dummies of the PMOS mirror row unconnected. LVS finds two extra devices and
two extra nets, so the lvs check fails.
