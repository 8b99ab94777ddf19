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
       updated at the sampling instant and before each decision. Half of
       input_cap_f times vd is taken out of both tables first, because that
       linear part is already in Cp.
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

``tclsh model/model.tcl PARAMS_FILE OUT_FOLDER`` compiles the model into
OUT_FOLDER once and runs four records. SNDR comes from a three-parameter
least-squares sine fit of 4096 samples holding 2039 periods, in each mode. DNL
and INL come from the code density of a fast-mode ramp of 33792 conversions
that passes full scale by 16 LSB at both ends, with codes 0 and 1023 left out.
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
     - worst differential shift that the track-state charge leaves at the end
       of a conversion, beyond the input capacitance that Cp holds, from the
       parameter file alone. It is mostly a gain term.

The whole run takes about 23 s of CPU time on one core of this machine with
the ideal parameters of tests/cases/model_ideal.params, which give 60.93 dB in
both modes, 0.071 LSB of DNL and 0.074 LSB of INL.

4. Block parameters
===================

The model bench (``tclsh model/model_bench.tcl``, a command bench of
signoff/radel.toml) first runs the decks of benches/model/ through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every parameter comes from the run's
own corner and mismatch sample, with the four analog blocks extracted.
model/model_parameters.tcl writes model.params into the run folder and
prints the figures of the blocks. The decks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Deck
     - Circuit and method
     - Parameters
   * - dac.sp
     - Both arrays with their top plates held at 0.6 V, both switches off, the
       comparator deciding. AC at 1 MHz on one bottom plate at a time. The
       dummy unit's bottom plate is the array's VSS, so it takes capacitor
       0's value (one unit of the same drawing), and its own mismatch stays
       in Cp, which enters the model only in its sum with the dummy.
     - cap_SIDE_K_f, the split halves, cap_SIDE_dummy_f
   * - ../core.sp
     - The core bench (benches/core.sp, scripts/core.tcl): its two
       full-scale conversions with the switches open and the comparator
       clocked, and Ct from held steps before them. The core's full-scale
       steps hold all the charge that the comparator draws, so the part that
       the model draws on top of Cp (the decide-state charge less half of
       input_cap_f per volt) over the two conversions' swings is taken out.
       Each side's Cp/Ct is then applied to the sum that dac.sp measured.
     - parasitic_SIDE_f
   * - droop.sp
     - Switch, array and a 30 fF load at 0.15, 0.6 and 1.05 V, the other
       side's input on VINX, ten slow cycles of hold.
     - droop_level_I_v, droop_rate_I_v_per_s
   * - threshold.sp
     - Comparator and bias, a bisection of the input over repeated decisions
       at 0.6 and 0.72 V common mode, in each mode.
     - offset_MODE_v
   * - decision.sp
     - Eight input levels from 31.6 uV to 100 mV either side of the
       threshold, both signs and both common modes. A wrong or late decision
       counts as the whole half period.
     - delay_MODE_I_in_v, delay_MODE_I_s
   * - noise.sp
     - .noise of the preamplifier and of the latch pair at the start of
       evaluation, as benches/comparator_noise.sp, over the latch window
       that decision.sp measured.
     - noise_MODE_v
   * - charge.sp
     - A 2 us ramp of the differential input from -0.9 to +0.9 V with TRK
       high, then back with the tail on. The charge is the integral of the
       INP source current.
     - charge_I_in_v, charge_track_I_c, charge_decide_I_c
   * - input_cap.sp
     - AC on INP with INN held, the comparator deciding.
     - input_cap_f

The printed block figures are offset_fast_mv, offset_slow_mv, noise_fast_uv,
noise_slow_uv, decision_1mv_ns, decision_1mv_slow_ns, parasitic_p_ff,
parasitic_n_ff, array_p_pf, array_n_pf (each side's Ct), cp_over_ct,
droop_max_lsb_per_us and input_charge_fc. input_charge_fc is the charge that
moves between the track state at full-scale input and the decide state at
0 V, once the outer slope of the track sweep is taken out: the sign-dependent
charge of the design review's finding R1.

5. Agreement
============

``tclsh model/agreement.tcl`` runs the transistor fast staircase
(benches/staircase_fast.sp with the RTL in Icarus through d_cosim) through
the same header and cells, then the block decks, then the model on the same
eight levels. It prints rms_lsb, the rms code difference, and largest_lsb,
and writes agreement.txt (level, transistor code, model code) into the run
folder.

6. Logic bench and reset test
=============================

``tclsh model/logic.tcl`` runs two Icarus testbenches and prints failures
and unknown_outputs. model/logic_tb.sv converts 49 results around the model,
with design values of the blocks in model/nominal.params, because it checks
the sequencer and no analog corner. It checks that every delivered code is
the model's noise-free code of the input that it held, within four sigma of
the comparator noise, that the held input is the one on the pins at the
sampling instant, that no DONE rises after a wake before a whole conversion,
that a burst with one more cycle 0 and 1 delivers its last result and one
without loses it, that a burst cut by PD delivers only what was whole, and
that MODE and the clock change only under PD, in both modes. model/reset_tb.sv
starts sar_logic with every input unknown, raises PD, and counts unknown
outputs at power-up, with CLK toggling under PD and after PD cuts a burst in
each of the first fourteen half cycles.

The planted fault tests/faults/valid_not_cleared.patch leaves the valid flag
out of the PD reset. The first cycle 0 after a wake then raises DONE with
the previous burst's code, and the logic bench fails.

7. Flow
=======

``tclsh flow/flow.tcl`` takes sar_logic through the kit's stock
OpenROAD flow (flow/config.mk, flow/constraint.sdc) in build/flow, or in the
sign-off run folder, with CORNERS = slow fast, the platform's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and a derate of 0.95 early
and 1.05 late. CLK is 260.4 ns. OUTP and OUTN arrive 50 ns after the
falling CLK edge, which covers the CLKC gate, the 25 ns decision-time limit
and the wiring. Every output must settle within 10 ns of the edge that
launches it. The script prints violations (routing DRC markers, antenna
nets, and max slew, capacitance and fanout violators), slack_slow_ns and
slack_fast_ns (the worse of setup and hold at each corner), and fails on a
missing report or an unparsed line.

8. Planted circuit fault
========================

tests/faults/cdac_bit6_half_size.patch leaves 32 of capacitor 6's 64 units
with their bottom plates on VSS, in the schematic and in the layout alike, a
copy slip from the dummy units, so bit 6 weighs 32 units in place of 64 and
the faulted copy still matches LVS. The DAC deck measures the smaller
capacitor in both arrays, and the model's SNDR falls far below the 56 dB of
model_sndr_fast. The fault entry of signoff/radel.toml runs the model bench at
tt with two mismatch samples on a clean copy and on the faulted one, and looks
for the missed row. By hand (``signoff sim signoff/radel.toml model --corner
tt --samples 0`` on a patched copy of the drawn array, schematic run) the
faulted model gives 20.2 dB in fast mode. The fault is caught in the
``.ci/run`` of commit 3c58ef3.
