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

The input pair is a common-centroid quad of 1.5u/1u units, ABBA over BAAB
with two units a letter and a dummy at each end of both rows. The quad rows
keep the height of the earlier 2.25u units, so the pins and columns below
them did not move when the pair went from 18u/1u to 12u/1u. The tail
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

8. Analog core
==============

8.1 Floorplan
-------------

radel_core holds both sampling switches, both arrays, the comparator and the
bias in one cell, drawn by layout/radel_core.tcl. The script reads the four
blocks' GDS from build/layout as read-only cells, places them under the
netlist's instance names and draws every wire between them, so each block
goes into the core exactly as it was signed off. The kit's generator gives
equal names to different devices in different blocks, so each block is read
from a copy whose inner cells carry the block's name in front.

The arrays stand side by side over the bottom edge with an 8 um gap between
them, xdacn left of the comparator's axis and xdacp right of it, because the
comparator's INP column is on its right. The comparator stands on the axis
above the gap. Each switch stands beside the comparator with its foot
5.7 um above its own array's TOP route, and the bias fills the space above xswitchp.
The N half is the P half mirrored about the axis, apart from the bias and
the crossing of the two input wires.

TOP leaves the centre of each array's top edge on TopMetal1 and runs 1.64 um
wide, 2.7 um above the array's top edge, under the switch's VOUT column to
the comparator input, about 70 um in all. Via stairs drop from it to VOUT
and to the input column. The comparator's VSS shield columns, 2.6 um either
side of each input, are carried down past the input riser, so OUTP and OUTN
pass it behind a shield.

VINP and VINN enter at the top edge on Metal5 lanes outside the switches and
reach each switch's VIN from the outer side on a Metal2 track under the
switch's foot. The other side's input comes down a Metal3 corridor between
the switch and the comparator and reaches VINX from the inner side on the
same track, so the two input stubs stand 3.2 um either side of the VOUT
riser, as the switch's own columns do. The two cross wires swap tracks at
the axis above the comparator, VINN on Metal3 and VINP on Metal5, over one
2.3 um crossing with a Metal4 VSS plate between them.

TRK, PD and MODE come up the gap between the arrays on Metal5 lanes and
reach the comparator at the top ends of its own columns, far from its
inputs. The TRK lane ends on the axis above the comparator, where one Metal2
track splits to the top of each switch's TRK column, so both paths are
mirror images from that point. A Metal3 VSS strip covers the track from the
input tracks above it, the input corridors hop over it on Metal4, and a VSS
column runs between each corridor and the switch's TRK column. CLKC, OUTP
and OUTN run down the gap on Metal3. PD and IBIAS reach the bias on Metal4.

A Metal2 channel under the arrays puts the array lines in order along the
bottom edge and carries each array's DN[8:7] to the other array's UP[8:7].
VREF and VDDD are Metal4 straps across both arrays' driver rows. VDDA and
VSS are TopMetal1 straps across the top, dropping on Metal5 to the blocks'
own Metal1 straps, and the arrays' VSS is reached at the outer top corner of
their dummy rings.

.. image:: layout_radel_core.png

8.2 Pins
--------

The pins are listed below, with x measured from the comparator's axis.
Every pin is labelled on metal in the top cell, and so are TOPP and TOPN on
their TopMetal1 routes and the switch gates on their Metal3 columns, as
xswitchp_g and xswitchn_g, for the converter decks' probes. Magic's LEF,
build/layout/radel_core.lef, is written with the GDS. It gives each pin on
its own metal, with its direction and use (VDDA, VDDD and VREF power, VSS
ground, TRK and CLKC clock, VINP and VINN analog), and the rest of the cell
as obstruction.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Edge
     - Pins, left to right
     - Metal and place
   * - Bottom
     - UPN0 to UPN8, PD, TRK, OUTP, CLKC, OUTN, MODE, UPP8 to UPP0
     - Metal3; UPN0 at -14.4 um and UPP0 at 14.4 um, UP lines 1.2 um
       apart, PD -3.0, TRK -1.8, OUTP -1.2, CLKC 0, OUTN 1.2, MODE 1.8 um
   * - Top
     - VINN, VINP
     - Metal5 at -95 and 95 um
   * - Straps
     - VDDD, VREF, VDDA, VSS
     - Metal4 at y = 12.5 and 34.2 um, TopMetal1 at y = 292.0 and
       295.8 um, each across the cell

8.3 Results
-----------

The figures below come from ``signoff run signoff/radel_core.toml`` in the
``.ci/run`` of commit 708a196 on a clean clone, in which the lock, drc, lvs,
pex, lef, spec and faults checks pass and the run ends SIGNOFF PASS. The
configuration lists the four blocks for their subcircuits, and the core
hides their own layouts. The blocks pass the kit's deck and LVS
again in the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Analog core
   * - Size
     - 327.4 x 297.2 um (aspect 1.10)
   * - Area
     - 97303 um2, against 62324 um2 of the six blocks alone
   * - DRC (kit deck)
     - no violation
   * - LVS
     - 1270 devices and 30 ports match
   * - LEF
     - 30 pins, no metal outside a PIN or OBS, 327.4 by 297.2 um
   * - Wiring capacitance
     - 3316 fF, 504 fF more than the six blocks

In the extraction of commit ee75bab, with the 18u/1u input pair, each top
plate carried 9.25 fF (TOPP) and 9.23 fF (TOPN) more in the core than the
sum of the array's TOP, the switch's VOUT and the comparator input extracted
alone. Of it, 8.85 fF is to VSS, 0.18 fF to the switch's CBB (the
plate of CBS, 6.6 um above the route, which is held at VSS while the switch
is open), 0.02 fF
to each input, and 0.04 to 0.08 fF each to TRK, PD and MODE, whose lanes
cross over the comparator's input pair. TRK couples 0.18 fF to each input
and CLKC to neither input nor top plate.

The largest couplings of each top plate are listed below, from ``make
couplings`` (scripts/couplings.tcl on the flat extraction
build/extracted/radel_core.spice of ``signoff extract signoff/radel_core.toml
radel_core``) on the extracted layout of commit 044cf71, summing every
extracted capacitor between the two nets.

.. list-table::
   :header-rows: 1
   :widths: 30 20 30 20

   * - TOPP to
     - fF
     - TOPN to
     - fF
   * - xdacp_bot8
     - 62.599
     - xdacn_bot8
     - 62.599
   * - xdacp_bot8d
     - 61.192
     - xdacn_bot8d
     - 61.192
   * - vss
     - 59.661
     - vss
     - 59.434
   * - xdacp_bot6
     - 31.276
     - xdacn_bot6
     - 31.276
   * - xdacp_bot7
     - 31.276
     - xdacn_bot7
     - 31.276
   * - xdacp_bot7d
     - 31.276
     - xdacn_bot7d
     - 31.276
   * - xdacp_bot5
     - 15.638
     - xdacn_bot5
     - 15.638
   * - xdacp_bot4
     - 7.646
     - xdacn_bot4
     - 7.646
   * - xdacp_bot3
     - 3.702
     - xdacn_bot3
     - 3.702
   * - topn
     - 3.061
     - topp
     - 3.061

Only the VSS pair differs by more than 0.05 fF. Its 0.227 fF comes from the
comparator, whose INP couples 0.21 fF more to VSS than INN when extracted
alone.

Each top plate's coupling to its own input and to the other input is given
below, from the same extraction, switch cells included.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Plate
     - Own input (fF)
     - Other input (fF)
   * - TOPP
     - C(TOPP, VINP) = 2.6529
     - C(TOPP, VINN) = 2.6529
   * - TOPN
     - C(TOPN, VINN) = 2.6529
     - C(TOPN, VINP) = 2.6529

Both pairs agree to the printed digits, within the 0.03 fF that the hold
droop allows. Of each 2.6529 fF, 2.6302 fF is the switch's own VIN and VINX
to VOUT, and the rest comes from the two input stubs, which stand mirror-wise
3.2 um either side of the VOUT riser. The Metal5 lanes and the corridors
couple to no top plate in the extraction.

8.4 Planted fault
-----------------

tests/faults/radel_core_dn_lines_not_crossed.patch wires each array's
DN[8:7] to its own UP[8:7] lines instead of the other array's. The fault
entry of signoff/radel_core.toml rebuilds the copy with ``make netlists
layout`` and names the core's LVS, which finds the arrays' DN[8] and DN[7]
drivers on the wrong nets and fails, in the same run as above.

8.5 Core bench
--------------

benches/core.sp drives the core's UP lines through four conversions with
the switches open, the bias running and CLKC clocked as in fast mode, and
scripts/core.tcl reads each capacitor's top-plate steps. Two full-scale
conversions give each side's full-scale step and so Cp/(Ct+Cp), and two
conversions that start half an LSB either side of zero give the capacitor
weights in both signs. Ct comes from the charge that the inputs give while
every UP line steps with the switches closed. The figures below come from
the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - core_weight_error (0.25 LSB max)
     - 0.243 LSB
     - 0.165 LSB
     - 0.141 LSB
   * - P-driven against N-driven step, worst
     - 0.010 LSB
     - 0.009 LSB
     - 0.007 LSB
   * - Step error of the full-scale conversions (reported)
     - 0.628 LSB
     - 0.205 LSB
     - 0.535 LSB
   * - core_full_scale (3 % max)
     - 2.08 %
     - 1.69 %
     - 2.56 %
   * - Cp of TOPP and TOPN
     - 138.0, 138.0 fF
     - 122.2, 122.2 fF
     - 155.1, 154.9 fF
   * - Ct
     - 6.499 pF
     - 7.100 pF
     - 5.898 pF

The bench's method is checked at tt on the leaves wired as in the core,
bare and with 50 fF added on TOPP (core_method_check): the P side's Cp grows
by 50.10 fF and the N side's moves by -0.11 fF.
