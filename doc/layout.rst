=============
RADEL layouts
=============

1. Drawing
==========

The four analog blocks are drawn in Magic by one Tcl script each
(layout/bias.tcl, layout/comparator.tcl, layout/cdac.tcl,
layout/sample_switch.tcl), which share the placement and wiring procedures of
layout/common.tcl. Every device is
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

The plots doc/layout_bias.png, doc/layout_comparator.png, doc/layout_cdac.png
and doc/layout_sample_switch.png are made from the GDS by layout/png.py (``make plots``, with the Python that carries the
klayout module).

2. Bias generator
=================

The PMOS mirror (M1, M2, M5) is one row of eight 0.5u/1u units with a dummy
at each end: the four M5 output units stand two at each end and the core
pair in the middle, so the row is symmetric about its centre. The
beta-multiplier pair shares one row of twenty 2u/1u units: sixteen M4 units
with the two M3 units among them and a dummy at each end. R1 is fourteen
45.5 um rppd strips in series (637 um in all), which LVS merges back into the
schematic's one resistor. The start-up leg, the power-down switches and the
PD inverter fill one PMOS and one NMOS row. The N-well is tied by three ntap
rails and the substrate by three ptap rails. The bias has no MODE pin, since
its output is the same in both modes.

.. image:: layout_bias.png

3. Comparator
=============

The block is mirrored about its vertical centre line, with the P side
(AMP_P, DRAIN_P, LATCH_P, OUTP) on the left. From the top down it holds the
load resistors, the PMOS row of MODE switches, equalizer, enable logic and
TRK delay with the COMMON park switch M53, the input quad, the tail switches,
the two tail mirror rows and the latch.

Each load is a chain of 28 rppd strips of 47.5 um, four to a 190 um segment:
R1 (or R2) next to the axis and the six slow-mode segments beyond it. The two
chains alternate strip by strip, so one is the mirror image of the other, and
each runs from the cell's outer edge to the axis and back, so the AMP and MID
ends meet the AMP and MID columns near the axis. The 56 strips set the cell's
width.

The input pair is a common-centroid quad of 2.25u/1u units, ABBA over BAAB
with two units a letter and a dummy at each end of both rows. The tail
mirrors are two rows of 1u/2u units with a dummy at each end, both symmetric
about the axis: one row holds twelve M15 units about one M4 unit, the other
eight M15 units, two M4 units and the two units of the IBIAS diode M5 about
one M15 unit. The diode drains rise on Metal3 to the IBIAS gate track, so no
IBIAS track crosses AMP_N or INP below the row.

The INP and INN Metal3 columns run from the quad to the cell's foot, where
they are labelled. Each stands between two VSS shield columns 2.6 um away,
tied to every ptap rail they cross, so both inputs see the same neighbours
and no signal column. COMMON and the two tail nets have their columns inside
the AMP columns, and the enable logic stands outside every column, so a
stray track crosses AMP and the inputs on both sides or on neither. CLKC
runs between the two cross-coupled tracks in both latch gate channels, so it
couples equally to LATCH_P and LATCH_N.

The StrongARM input pair, its cross-coupled pairs, the reset switches, the
buffers and the NAND SR latch are mirrored pairs, and the cross-coupled gates
cross the axis on two tracks of equal length. The latch tail M20 is split
into two halves about the axis. The delay capacitor C10 (6 um by 6 um
cap_cmim) stands left of the input quad.

The largest couplings of each input and of each preamplifier output in the
extracted comparator are listed below, from ``signoff extract
signoff/comparator.toml comparator`` at commit 035e215, summing every
extracted capacitor between the two nets. Before the shields, the INN column
ran the cell's height beside TRK (8.17 fF) and INP beside MODE (8.23 fF), and
AMP_P held 27.2 fF against 24.6 fF on AMP_N.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Net
     - Largest couplings (fF)
     - Total (fF)
   * - INP
     - VSS 10.55, INN 3.06, AMP_N 0.90, COMMON 0.74, VDDA 0.63
     - 16.62
   * - INN
     - VSS 10.34, INP 3.06, COMMON 1.12, AMP_P 0.85, VDDA 0.50
     - 16.58
   * - AMP_P
     - VSS 4.65, COMMON 3.96, AMP_N 3.75, VDDA 2.53, DRAIN_P 1.51
     - 19.70
   * - AMP_N
     - VSS 4.69, COMMON 3.84, AMP_P 3.75, VDDA 2.59, DRAIN_N 1.51
     - 19.57

Neither input couples to TRK, MODE or CLKC in the extraction. The remaining
difference between the inputs' couplings to COMMON (0.38 fF) comes from INN
being the upper gate track of the second quad row, which faces the first
row's COMMON track.

.. image:: layout_comparator.png

4. DAC array
============

Each side's array is one cell of 512 unit cap_cmim devices (2.8 by 2.8 um,
placed at a 4.6 um pitch) in 16 rows and 32 columns, inside a ring of 100
dummy units whose plates are both at VSS. Capacitor 8 fills 16 columns, 7
fills 8, 6 fills 4 and 5 fills 2. Each capacitor's columns are placed
symmetrically about the centre line, and the VREF and VSS halves of
capacitors 8 and 7 alternate column by column, so a linear gradient in either
direction cancels in every capacitor and in every split pair. Capacitors 4
to 0 and the dummy unit fill the two centre columns, with capacitor 0 and the
dummy in row 0 next to the foot. The column map is given below. Columns 16 to
31 mirror columns 15 to 0.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Column
     - Left half (column 0 to 15)
     - Right half (column 31 to 16)
   * - 0, 31
     - capacitor 8, VREF half
     - capacitor 8, VREF half
   * - 1, 30
     - capacitor 7, VREF half
     - capacitor 7, VREF half
   * - 2, 29
     - capacitor 8, VSS half
     - capacitor 8, VSS half
   * - 3, 28
     - capacitor 6
     - capacitor 6
   * - 4, 27
     - capacitor 8, VREF half
     - capacitor 8, VREF half
   * - 5, 26
     - capacitor 7, VSS half
     - capacitor 7, VSS half
   * - 6, 25
     - capacitor 8, VSS half
     - capacitor 8, VSS half
   * - 7, 24
     - capacitor 5
     - capacitor 5
   * - 8, 23
     - capacitor 8, VREF half
     - capacitor 8, VREF half
   * - 9, 22
     - capacitor 7, VREF half
     - capacitor 7, VREF half
   * - 10, 21
     - capacitor 8, VSS half
     - capacitor 8, VSS half
   * - 11, 20
     - capacitor 6
     - capacitor 6
   * - 12, 19
     - capacitor 8, VREF half
     - capacitor 8, VREF half
   * - 13, 18
     - capacitor 7, VSS half
     - capacitor 7, VSS half
   * - 14, 17
     - capacitor 8, VSS half
     - capacitor 8, VSS half
   * - 15, 16
     - rows 8 to 15 capacitor 4, rows 4 to 7 capacitor 3, rows 2 and 3
       capacitor 2, row 1 capacitor 1, row 0 capacitor 0
     - as column 15, but row 0 holds the dummy unit (bottom plate on VSS)

The lower electrode of each unit (Metal5) is its bottom plate, and the
bottom plates of one column are joined by a Metal5 strap that leaves the
array at the foot, steps down to Metal4 under the ring and runs to its track
in the driver channel. The straps of capacitors 1 to 4 run down Metal5 lanes
in a 4.5 um gap between columns 15 and 16. A lane that starts higher lies
nearer the centre line, so no strap crosses another. The upper electrode is
the top plate (TOP), reached through TopVia1. One TopMetal1 strip lies over
each column's plates, the strips are joined over row 15, and TOP leaves on
TopMetal1 at the centre of the top edge, which faces the comparator. No
TopMetal1 of TOP crosses a gap that holds a strap. The inverter drivers stand
in four rows at the foot, sized as in the schematic. The cell measures 159.7
by 121.8 um, of which the array with its ring is 84.2 um tall.

.. image:: layout_cdac.png

5. Sampling switch
==================

One cell holds one side's switch. The main device MS and its cross-coupled
dummy MSX are one eight-finger sg13_lv_nmos of 2.75 um fingers: fingers 0 to
3 are MS (gate G, input VIN) and fingers 4 to 7 are MSX (gate VSS, input
VINX), 11 um each as in the schematic. VOUT takes the even diffusions, so
the centre diffusion is the one that both share, on the mirror axis. VIN and
VINX leave on one track height towards Metal3 columns placed 3.2 um either
side of the axis, and the VINX column is carried as high as the VIN column,
which climbs on to MB. The gate control NMOS (MB, MNOFF and MC folded into
2 um fingers) stand above the switch pair, the boost PMOS (MPCHG, MPON,
MXUP) above them in their own N-well tied by one rail that is CBT, and the
hold clock chain, kick driver and keeper drive in one PMOS row over one NMOS
row at the top. The capacitors CD, CK, CB and CBS stand left of the VSS
strap. Each Metal3 column sits among the pins of its net, so that the boosted
gate G, CBT and the kick node X stay short. The cell measures 47.4 by
74.1 um.

.. image:: layout_sample_switch.png

6. Results
==========

The figures below come from the ``signoff run`` of signoff/bias.toml,
signoff/comparator.toml, signoff/cdac.toml and signoff/sample_switch.toml in
the ``.ci/run`` of commit 035e215 on a clean clone, on the extracted netlists
(capacitance only). The kit's KLayout deck finds no violation in any block,
and every block ends SIGNOFF PASS. Each configuration lists the two drawn
blocks that its bench holds.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Bias generator
     - Comparator
     - DAC array
     - Sampling switch
   * - Size (um)
     - 76.1 x 46.4
     - 83.0 x 154.7
     - 159.7 x 121.8
     - 47.4 x 74.1
   * - Area (um2)
     - 3562
     - 12836
     - 19451
     - 3511
   * - LVS
     - 16 devices and 4 ports match
     - 68 devices and 11 ports match
     - 560 devices and 15 ports match, the 100 ring units dropped as
       shorted dummies
     - 33 devices and 6 ports match
   * - Wiring capacitance
     - 198 fF
     - 690 fF
     - 859 fF
     - 104 fF

The row of each configuration is given below for each corner. The DAC row is
the project's dac_weight_error (at most 0.25 LSB), the largest difference of a
capacitor's differential top-plate step from its binary share of the
full-scale step, and the switch row is the project's switch_track (at most
0.25 LSB), the differential tracking error of a full-scale step through
1 kohm after two fast-mode cycles.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row (limit)
     - tt
     - ss_cold
     - ff_hot
   * - bias_startup (500 ns max)
     - 370.7 ns
     - 436.2 ns
     - 355.9 ns
   * - decision_time (25 ns max)
     - 0.789 ns
     - 1.528 ns
     - 0.484 ns
   * - dac_weight_error (0.25 LSB max)
     - 0.040 LSB
     - 0.036 LSB
     - 0.042 LSB
   * - switch_track (0.25 LSB max)
     - 0.0003 LSB
     - 0.0002 LSB
     - 0.0048 LSB

The weight error of each capacitor on the extracted array at ff_hot, the
worst corner, is listed below, from the cdac bench of the same run
(weight_err_c0 to weight_err_c8). A positive error is a step larger than its
binary share.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Capacitor
     - Error (LSB)
     - TOP to its strap (fF)
   * - 8 (both halves)
     - -0.027
     - 123.8
   * - 7 (both halves)
     - +0.042
     - 62.6
   * - 6
     - +0.020
     - 31.3
   * - 5
     - +0.011
     - 15.6
   * - 4
     - -0.009
     - 7.65
   * - 3
     - -0.015
     - 3.70
   * - 2
     - -0.008
     - 1.84
   * - 1
     - -0.005
     - 0.91
   * - 0
     - -0.007
     - 0.41

The coupling column is the extracted capacitance between TOP and each
bottom-plate net, from ``signoff extract signoff/cdac.toml cdac`` on the same
layout (it holds the MIM units' own fringe as well as the straps). It is
about 0.49 fF a unit in capacitors 5 to 8 and 0.41 to 0.48 fF a unit in the
centre columns. The schematic reads 0.003 LSB or less on the same bench, so the
errors above are the layout's, and they stay a sixth of the row's limit.

On the sampling switch, the extracted capacitance from VIN to VOUT and from
VINX to VOUT is 2.6302 fF each, equal to the digits printed, so the dummy
cancels the main switch's input coupling in the difference.

7. Planted layout faults
========================

tests/faults/bias_dummy_gate_floating.patch leaves the gates of the two end
dummies of the PMOS mirror row unconnected. LVS finds two extra devices and
two extra nets, so the lvs check fails.

tests/faults/cdac_unit_on_bit7_strap.patch stops the Metal5 strap of column 6
(capacitor 8's VSS half) one unit short and bridges that top unit to the strap
of column 5 (capacitor 7's VSS half), so capacitor 8 holds 255 units and
capacitor 7 holds 129. The fault entry of signoff/cdac.toml reruns
dac_weight_error on the faulted array, which reads 1.035 to 1.041 LSB and
misses the row at every corner in the same run. The kit's netgen setup merges
parallel cap_cmim units and compares their summed size within 1 %, so LVS
alone can't be relied on to find a unit on the wrong strap. This fault also
fails LVS, because
capacitor 7's VSS half grows from 64 to 65 units (1.6 %), but the fault entry
names the weight row, which catches it whatever LVS reports.

tests/faults/cdac_bit6_half_size.patch, a circuit fault of signoff/radel.toml,
leaves 32 of capacitor 6's 64 units with their bottom plates on VSS, in the
schematic and in the layout (columns 11 and 20 tied to the ring) alike, so
the faulted copy still matches LVS. The model bench at tt then misses
model_sndr_fast.
