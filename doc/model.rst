=====================
RADEL converter model
=====================

1. Model
========

model/radel_model.sv is a real-number model of the sampling switches, the two
DAC arrays and the comparator around the unchanged sar_logic RTL, run in
Icarus (``iverilog -g2012``). Every block parameter comes from one file of
``name value`` lines in SI units, given as ``+params=PATH``. A name that the
model needs and does not find stops the run with a fatal error. The noise
generators start from ``+seed=N``. The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Behaviour
   * - radel_switch
     - Follows its input while TRK is high. At TRK falling it holds the input
       plus kT/C noise, with C the whole top-plate capacitance of its side, and
       droops at the rate interpolated from the droop table at the held level.
   * - radel_cdac
     - Top plate = held level + (VREF times the switched capacitance less the
       charge drawn by the comparator) / (Ct + Cp). UP raises the VSS halves of
       capacitors 8 and 7 and the whole of 6 to 0, DN lowers the VREF halves of
       8 and 7. Each array's DN[8:7] is the other array's UP[8:7].
   * - radel_comparator
     - At each CLKC rising edge it decides on INP - INN + offset + noise, and
       sets OUTP or OUTN after the decision time, interpolated linearly in
       ln|vd| from the active mode's table. A decision that takes as long as
       CLKC stays high is lost, and the SR latch keeps its previous outputs.
       The input charge draws charge_decide(vd) - charge_track(vd at sampling)
       from the P top plate, and the same table at -vd from the N top plate,
       updated at the sampling instant and before each decision.
   * - radel_model
     - The assembly, with VINP and VINN as real inputs. It shows held_v (the
       held differential input of the conversion in progress), lsb_v, noise_v
       and code_of(held_v, mode), the code given by the array weights and the
       offset alone.

The droop and charge tables are held flat beyond their ends. The delay table
is extended below its smallest input along its first segment, so the decision
time keeps growing as the input vanishes.

2. Testbench
============

model/radel_model_tb.sv converts one record and writes one code a line at
each DONE rising edge. PD falls 100 ns before the first CLK edge, and the
inputs are centred on a 0.6 V common mode. Its plusargs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Plusarg
     - Meaning
   * - mode
     - fast (3.84 MHz bit clock) or slow (480 kHz)
   * - stimulus
     - sine (with count and cycles, -1 dBFS of VREF Ct / (Ct + Cp)), ramp
       (with count, low and high in model LSB) or levels (with levels, a file
       of differential volts, one conversion each)
   * - codes
     - output file of codes
   * - held
     - optional file of held_v and code_of for each code
   * - swap
     - 1 exchanges VINP and VINN

3. Figures
==========

``tclsh scripts/model.tcl PARAMS_FILE OUT_FOLDER`` compiles the model into
OUT_FOLDER once and runs four records. SNDR comes from a three-parameter
least-squares sine fit of 4096 samples holding 2039 periods, in each mode. DNL
and INL come from the code density of a fast-mode ramp of 32768 conversions
that passes full scale by 4 LSB at both ends, with codes 0 and 1023 left out.
The eight levels of the transistor staircase are converted once each in fast
mode. The script prints the figures below and writes the codes, the spectra
(dB against a full-scale sine) and the DNL and INL per code into OUT_FOLDER.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - sndr_fast_db, sndr_slow_db
     - SNDR of the fitted sine in each mode
   * - dnl_lsb, inl_lsb
     - worst absolute DNL and INL of the fast-mode ramp
   * - input_charge_lsb
     - worst differential shift that the comparator's track charge leaves
       after sampling, from the parameter file alone

The whole run takes about 23 s of CPU time on one core of this machine with
the ideal parameters of tests/cases/model_ideal.params, which give 60.93 dB in
both modes, 0.071 LSB of DNL and 0.074 LSB of INL.
