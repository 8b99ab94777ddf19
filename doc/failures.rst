==================
RADEL design notes
==================

1. Design failures
==================

Each failure met while designing RADEL is kept here with its cause and the fix
that was applied. Figures come from the schematic and name the bench and corner
that showed them.

1.1 Comparator
--------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Preamplifier gain of 4.4 with a 12u/0.3u input pair
     - Output conductance with only 0.2 V across the pair at 1.05 V input
       common mode
     - Input pair 24u/0.5u
   * - Tail current rose with input common mode, and the slow-mode mirror
       ratio was off at ff_hot, putting the pair in triode at 1.05 V
     - The IBIAS diode sat deep in weak inversion with a short tail
     - Tail L of 2u, and MODE switches tail units while the bias only halves
       IBIAS
   * - Wrong decision at 5 mV on the latch input, repeating the previous one
     - The NAND SR latch state loaded the StrongARM outputs unevenly
     - Two inverters a side between the StrongARM and the SR latch
   * - Tens of uA of crowbar current in bias_startup
     - The first operating point left the SR latch balanced
     - The bench sets an initial condition on OUTP in the PD-release cases
   * - comparator_noise found no latch window at ff_hot
     - The latch fires before CLKC reaches half of VDDD
     - The window starts when the latch tail node has fallen 50 mV
   * - Preamplifier gain below 5 at 1.05 V input common mode (4.4 to 4.8 in
       fast mode, 3.8 in slow mode at ff_hot)
     - The input pair has 0.15 to 0.25 V across it there
     - Not fixed in the first circuit. The split capacitors then moved the
       top of the range to 0.72 V, where the retuned preamplifier holds 5.10
       or more
   * - Preamplifier gain of 0.042 at 1.05 V input common mode at ff_hot with
       VDDA at 1.08 V (comparator_noise, doc/crossings.rst)
     - The input pair leaves saturation: its gate-source voltage is small at
       ff and 85 C, and the PTAT load drop is largest there
     - A 0.21 V load drop in place of 0.26 V gave only 0.19 and was taken
       back. Fixed by the split capacitors, which keep the common mode
       at 0.72 V or below

   * - Fast-mode gain of 4.78 at 0.6 V and 4.63 at 0.72 V common mode at ff,
       85 C with VDDA at 1.08 V, with the first circuit's 24u/0.5u pair
       (comparator_noise)
     - The pair sat in moderate inversion with an intrinsic gain of 15 to 17,
       and a larger load pushed it into triode at 0.72 V, most of all in slow
       mode where its source rises to 0.59 V
     - A 36u/0.5u pair drawn as four units a side and 38u load segments
       (0.31 V drop). The gain is 5.10 or more at every corner and crossing
   * - comparator_noise stopped with timestep too small at ss_bcs_cold
     - The latch-pair replica drew about 260 uA through its 1 H chokes from
       time zero
     - The replica gates start at 0 V and are set to the preamplifier output
       level before each noise run, with gear integration
   * - The first comparator_offset bisection found both ends of its bracket
       on the same side
     - In ngspice control code ``let x = a > b`` redirects output to a file
     - The comparison is written with ``gt``

   * - comparator_noise stopped the whole run when a preamplifier gain was
       under 5, so a low gain showed as a crashed bench and not as a missed
       preamp_gain row
     - A ``quit 1`` on the gain check in the deck
     - Every gain, share and total is printed at any gain, and the
       preamp_gain rows judge the gain
   * - Comparator input charge of -2.25 fC at ff_hot against the plan's
       budget of about 1.2 fC (input_charge_fc, model bench)
     - With the tail off in tracking, COMMON floated, and leakage from the
       drains held at VDDA charged it to about 1.0 V, so the input pair's
       state at sampling followed the input's history
     - M53 (0.5u/0.13u PMOS, gate on ENABLE) parks COMMON at VDDA whenever
       the tail is off: 0.074 fC at ff_hot
   * - The first tail_delay deck measured nothing
     - ngspice read ``x$case.trk`` as the variable ``case.trk``, and the
       string test on the mode never held
     - The loop runs on a number and keeps its results in ``set`` variables,
       because ``alterparam`` and ``reset`` start a new plot
   * - With the fast-mode tail cut to 6 uA, 190u loads and a slow load of
       eight times the fast, the slow-mode gain at 0.72 V input common mode
       was 3.86 at ff_hot with VDDA at 1.08 V (comparator_noise, schematic),
       while fast mode held 5.42
     - At an eighth of the fast current the pair sits deeper in weak
       inversion, so its Vgs is about n Vt ln 8 lower and COMMON higher.
       With the full drop at 85 C the pair's drain was only 0.08 V above its
       source
     - The slow load is seven times the fast (six 190u segments above R1),
       so the slow drop is seven eighths of the fast. The gain there is 5.03
       on the schematic, and 6.40 at tt
   * - With the bias output cut to 0.5 uA and the tail mirror at 3 and 21
       units, the same slow-mode gain fell to 4.93 (comparator_noise on the
       extracted comparator, ff_hot, 1.08 V, 0.72 V)
     - The 36u pair at 0.375 uA a side left its drain about as close to its
       source as before, and the new mirror ratio moved the slow tail by a
       few percent at 85 C
     - The input pair is 18u/1u (four units of 4.5u a side), the gate area
       of the 36u/0.5u pair. Its Vgs is about n Vt ln 2 higher at the same
       current and the longer channel saturates at a smaller Vds, so the
       worst gain is 5.64 there on the extracted comparator. An 18u/0.5u
       pair gave 5.31 with an offset sigma of 4.33 mV over five samples

1.2 Bias
--------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - PD current of 126 nA at ff_hot
     - Leakage through the K = 8 core NMOS
     - A PD-opened switch under the rppd resistor
   * - Slow-mode start-up of 346 ns at ss_cold
     - IBIAS slewed slowly into the tail gates
     - A follower precharges IBIAS while the start-up leg is active, and the
       pull-up is stronger (250 ns)
   * - bias_startup voided its run when a start-up went wrong, so a dead
       start-up leg showed as a crash and not as a failing figure
     - Settling was found with measures that cross the 2 % band, which find
       nothing when the current never enters it
     - Each case is held against the settled current of the VDDA-ramp case in
       the same MODE, and the last time outside the band is taken from the
       whole record. With the injector shorted the bench reads 2999.5 ns
   * - With the bias at 0.75 uA out in both modes, slow-mode power was
       2.9975 uW against the plan's 3 uW (power_slow, extracted blocks, tt),
       1.85 uW of it in the bias
     - Besides the core and IBIAS, the start-up pull-up M12 draws about
       0.29 uA whenever the core runs
     - A weaker pull-up (two or three M12 in series) slowed bias_startup at
       ss_cold from 350 to 456 and 580 ns on the schematic, so IBIAS went
       down to 0.5 uA (four units) with the tail mirror at 3 and 21 units:
       2.72 uW, bias_startup 436.2 ns on the extracted bias

1.3 Sampling switch and DAC
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The DAC array floated in the assembly
     - xschem wrote a UP[8:0] bus pin as one comma-joined name, so VREF and
       VDDD were left unconnected, and ngspice accepted the short instance
     - Nine separate pins, UP[8] to UP[0]
   * - Top plate discharged at hold
     - The bootstrap reset came before the gate had fallen, so the boost
       capacitor pulled charge off VIN and VOUT
     - A kick capacitor turns the boost PMOS off first, and the reset is
       delayed about 1 ns
   * - 1.4 to 1.8 V across devices at hold
     - Gate pull-down straight to VSS with the cascode gate at VDDA
     - The gate is pulled into the boost capacitor's bottom plate, so the
       whole boosted domain falls together
   * - Switch could stay on with TRK low
     - A static state with the gate near VDDA
     - A weak cascoded keeper on NOR(TRK, delayed TRK)
   * - Switch latched half on with VIN at 0.15 V
     - The X pull-downs won against the kick
     - One pull-down gated by TRK itself, the other shrunk to 0.3 um
   * - Every device within VDDA fails during the track and hold edges
       (vdev_max_v 1.249 V at tt, 1.176 V at ss_cold, 1.371 V at ff_hot,
       sample_switch bench)
     - The kick capacitor lifts X above the boosted node, and coupling lifts
       the boost capacitor's bottom plate above VIN
     - Reduced from 1.345, 1.368 and 1.476 V by a smaller main switch, a
       holding PMOS on the cascode node and a MIM load on the delay node.
       Three more attempts are recorded below. Not met, and kept on the
       pending list
   * - Hold droop with the input at the far end of the range, 2.3 LSB over ten
       slow-mode cycles at ff_hot (droop_cross_lsb)
     - Channel and gate leakage of the 28 um main switch with 0.9 V across it
     - Main switch halved to 14 um, 1.15 LSB. That figure came from a bench
       that tied the later dummy switch to the switch's own input, so it
       counted the leakage twice. The cross-coupled dummy below replaced it
   * - Timestep too small at the hold edge in the switch bench
     - Fast edges on the boosted nodes
     - A 0.05 ns step limit in the switch bench

   * - Hold droop of 0.33 LSB over ten slow cycles at ff_hot with the
       cross-coupled dummy and the arrays stepping (sample_switch, 14 um
       switch)
     - Before the decisions on capacitors 8 and 7 the top plates are up to
       0.9 V apart, so the main switch and its dummy leak alike and cancel
       little
     - MS and MSX narrowed together to 11 um: 0.244 LSB at ff_hot, with the
       Ron spread 48.6 ohm at ss_cold
   * - Device voltages of the switch over VDDA during edges, vdev_ratio 1.041
       at tt, 1.085 at ss_cold and 1.039 at ff_hot
     - The kick node overshoots VDDA by about 50 mV at hold, and at ss_cold
       the gate charge dumped into CBB lifts it to 1.17 V
     - Three attempts: the 11 um switch (kept, figures above); CBB reset
       1 um, X keeper 2 um, kick inverter PMOS 4 um and CBS 12 um square
       (1.065, 1.050, 1.120, Ron spread 78 ohm at ss_cold, dropped); X keeper
       and kick inverter alone (1.042, 1.085, 1.090, Ron spread 73 ohm,
       dropped). Not met. A different kick or a clamp on CBB is needed
   * - Ron spread 54.5 ohm at ss_bcs_cold against 50 ohm (56.9 ohm on the
       first drawing of the switch)
     - Slow transistors with best-case passives, outside the locked corners:
       the smaller bootstrap capacitor lowers the boost
     - A wider switch would miss the droop at ff_hot. CB went from 22 to
       25 um square: 47.5 ohm there, 42.3 ohm at ss_cold, droop 0.231 LSB
       at ff_hot
   * - The sample_switch deck stopped with timestep too small at its first
       TRK edge at ss_cold with VDDA at 1.32 V
     - Not found beyond the node named (VREF). gmin at 1e-15 in place of
       1e-12 let every corner and crossing run
     - gmin 1e-15 in the deck. Ramping its input sources with the supplies,
       as the converter decks do, made the run stop at ff_hot instead, so
       this deck still finds its first operating point through ngspice's
       transient fallback. That is harmless here: at time zero every supply
       is at 0 V, the first TRK pulse and a full track phase pass before any
       figure is taken, and every figure is a difference within one run
   * - The crosstalk deck printed no residues on its first run
     - ``linearize`` in record.spice leaves only the output vectors in the
       current plot
     - ``setplot tran1`` before the residue measurements
   * - The DAC time constant read 298 ns at ss_cold
     - The 63 % crossing was found on the power-up ramp
     - The crossings are searched from 595 ns
   * - The first drawing of the switch put 16.5 fF on the gate, 14.4 fF on
       CBT and 21.7 fF on X (estimates 4, 6 and 2 fF): Ron 163.7 ohm, Ron
       spread 63.6 ohm and vdev_ratio 1.177 at ss_cold
     - Every Metal3 column at the far left, the capacitors beyond the VSS
       strap, and 5.8 fF between G and X on adjacent tracks
     - Columns placed among their pins, G kept apart from X, CB and CK
       beside the rows, MB, MNOFF and MC folded, one tap rail for CBT: G
       9.7 fF, X 8.9 fF
   * - VIN coupled 0.026 fF more than VINX to VOUT (2.630 against 2.604 fF)
     - The VIN column climbs on to MB and the VINX column stopped lower
     - The VINX column is carried to the same height: 2.6302 fF each
   * - The converter decks cost more once the array and the switch were
       drawn: staircase_fast 17 % and sine 18 % more CPU time at tt
       (doc/cpu_time.rst)
     - Each of the 512 units a side is its own cap_cmim subcircuit with a
       series resistor and an inner node
     - None, because the units are what give each its own mismatch draw.
       KLU in place of the default solver made staircase_fast slower (558
       against about 300 CPU-seconds at tt, one run each on a loaded
       machine) and was not kept
   * - The hold droop on the analog core read 2.37 LSB at ff_hot (held
       input and next channel alike) against 0.228 LSB on the leaf pairs,
       with the bias and comparator running (schematic core, extracted
       blocks)
     - In slow mode the preamplifier's tail turns on after the droop window
       opens and takes the steered input pair's channel charge from one top
       plate (6.7 mV in the first cycle), which returns only in part as the
       plates converge
     - The droop cores hold PD high. The comparator's input charge stays
       with the converter benches and the model's charge deck. From the
       second cycle on, the droop rate is the same with PD high or low
   * - With PD high the droop on the drawn core still reads 0.283 LSB at
       ff_hot and 0.254 LSB at ff_hot with 1.08 V (0.25 max)
     - The comparator on each top plate adds a leakage that the leaf pairs
       lacked. The core built from the same extracted blocks without the
       drawn wiring gives 0.282 LSB, so the wiring adds none.
       The drift is linear in time within each cycle, so it is leakage and
       not settling
     - Not mended. switch_droop and switch_droop_low_supply stand on
       signoff/pending
   * - The sampling switch deck with two cores found its first operating
       point only through ngspice's transient fallback
     - The held inputs stood at 0.15 and 1.05 V at time zero with every
       supply at 0 V
     - The inputs ramp up with the supplies over the first 10 ns

1.4 Logic
---------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - PD high from time zero did not reset the RTL under d_cosim, so every
       flop stayed unknown and TRK never rose
     - ivlng applies inputs before the Verilog processes start, so the PD edge
       is never seen
     - The flops reset from a combinational copy of PD, which runs once at
       time zero
   * - read_slang rejected the delay on TRK
     - Timing controls in a continuous assignment
     - read_slang with --ignore-timing
   * - Yosys write_spice wrote the design flat with bus bits named UPP.3
     - Its SPICE back end has no subcircuit header
     - synth.tcl writes the header from a checked port list and renames nets
   * - Kit SPICE pin order differs from the Liberty order
     - Two views of the cells
     - synth.tcl writes instances in the kit's SPICE pin order

1.5 Converter
-------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - pd_current read 156.8 uA at ff_hot
     - With every supply already on at time zero, the first operating point
       put both sampling switches in a half-on state that draws current from
       the inputs
     - The benches ramp the supplies in 200 ns with PD high, as a chip powers
       up (0.12 uA)
   * - A stray DONE counted as an order error in the staircase
     - The run went on to deliver a ninth conversion outside the record
     - Each record ends at the close of its last delivery window
   * - Top plates dip up to 0.1 V below their sampled value for a few ns at
       cycle 0 (top_min_v 0.109 V at ss_cold in staircase_fast, against a
       lowest sampled input of 0.206 V)
     - TRK rises 0.5 ns after the UP lines clear, before the bottom plates
       have fully fallen
     - Not fixed. The top plate stays above VSS and the switch terminals
       within VDDA, and tracking recovers it, so the codes are unaffected
   * - The wake and power_fast decks with the gate-level logic stopped with
       timestep too small at CLK edges (1.3 to 2.6 us into the run, node VREF
       or PD named), under every solver setting tried
     - Not found. The failure moves or vanishes with any small change (a
       step limit, a stop time, the order of the netlist lines), and the node
       named is only the first unsettled one in ngspice's numbering. None of
       these removed it: KLU, reltol 1e-4, trap, gmin, maxord 2, rshunt,
       cshunt, a 5 ns CLK edge, VREF decoupling, DAC pre-drivers on VREF. One
       untested suspect is the very large conductance of the PSP noise nodes,
       one set for each of the 2,000 logic transistors
     - wake and power_fast run the RTL through d_cosim. pd_current keeps the
       gate-level logic. Kept on the pending list
   * - The sine record stopped with timestep too small at 198.7 us after a
       10 pF cap_cmim was added on VREF
     - The MIM model's 55 mohm series resistor on a node fed through 10 ohm
     - The decoupling was taken out again (sine at tt, 60.5 dB)
   * - Every slow-mode code read 0 or 1023 at ff, 85 C with VDDA and VDDD at
       1.08 V (staircase_slow 51.4 LSB, gain 0.81)
     - With plain set-and-up switching the top plates ended near 1.04 V, and
       the NMOS preamplifier had no gain above about 0.95 V common mode
     - Capacitors 8 and 7 split into a VREF half and a VSS half that move in
       opposite directions, so the common mode stays between 0.6 and about
       0.71 V. With that change alone the same run read 0.417 LSB
       (``signoff sim signoff/radel.toml staircase_slow --corner ff_hot --at
       vdd=1.08 --at vddd=1.08``, schematic)
   * - The staircase and wake decks at ss_cold found their first operating
       point only through ngspice's transient fallback, after gmin and source
       stepping had failed
     - The input sources stood at their levels at time zero while every
       supply was at 0 V, so the unpowered sampling switches and their
       floating boost nodes had no solution that Newton could reach
     - The inputs ramp up with the supplies over the first 200 ns. The
       fallback no longer appears in wake or staircase_fast at ss_cold

1.6 Layout
----------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Via1 enclosure errors in Magic's DRC
     - Metal1 stubs 0.2 um wide left Via1 without Metal1 overlap on two sides
     - Stubs widened to 0.3 um
   * - NW.e at the strap ends
     - The ntap rails ran past the N-well edge
     - The N-well is extended over the rail ends
   * - Via on an rppd head refused
     - The head's Metal1 was too short to enclose a via and under minimum
       area
     - A Metal1 pad at each via
   * - A second save of a generated cell failed
     - ``save path/cell`` renamed the cell in memory
     - Cells are saved by name from inside the cells folder, once each
   * - DRC and extraction did not see the rppd resistors
     - Magic writes rppd without EXTBlock (111/0)
     - The scripts copy each rppd pSD shape onto 111/0 in the GDS
   * - LVS refused both schematics
     - The cparasitic wire loads count as ideal elements
     - The wire loads left both schematics once the blocks were drawn
   * - The GDS differed between two builds of the same script
     - Magic stamps dates on the library and every structure
     - The dates are cleared when EXTBlock is added
   * - A layout script stopped on a procedure call
     - A procedure named ``join`` in the layout namespace shadowed Tcl's own
     - Renamed ``connect``
   * - Metal2 minimum area (M2.d) at the array's driver foot, 18 and then 54
       errors in Magic's DRC
     - A Metal3 column within 0.4 um of the only pin on a shared-height
       track left a track piece under 0.144 um2
     - Devices start 2.0 um into their slice and the columns sit at 0.2,
       0.9, 2.8 and 4.6 um, so every piece is 0.72 um long or more
   * - Metal2 minimum area on the switch's short G track and on the
       comparator's COMMON track, and Via1 without Metal1 overlap where the
       CB stair met the CBT rail
     - Track pieces of 0.555 um and a rail that started at the via
     - The G track carried 0.3 um further, M53 moved to x = -15.6 um and
       the CBT rail started 0.2 um earlier
   * - Different devices of two blocks under one cell name when the four
       blocks' GDS were read into one Magic session for the core
     - Each block script seeds the generator alike, so ten generated cell
       names recur across blocks with other contents
     - The core reads each block from a copy whose inner cells carry the
       block's name in front
   * - The core's first LVS reported the comparator's latch pair XM23 and
       XM24 wired differently
     - The P half stood left of the axis, so TOPP reached the comparator's
       INN column
     - The P half stands right of the axis, on the side of INP
   * - Magic's LEF of the core held no PIN
     - layout::port hides Magic's own port command inside the layout
       namespace, so draw_labels never makes a port (the blocks' labels are
       plain labels)
     - The core makes its ports outside the namespace
   * - LVS found VINP and VINN shorted
     - The input corridor's Metal4 hop over TRK also crossed the other
       input's Metal4 track
     - The corridor returns to Metal3 below that track
   * - TRK coupled 1.53 fF to each input in the extracted core
     - The TRK track ran under the input tracks, and the input corridors
       ran 4.6 um beside the switches' TRK columns
     - A Metal3 VSS strip over the track and VSS columns beside the
       corridors, 0.18 fF


1.7 Model, logic bench and flow
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The model's codes spread 5.4 LSB rms wider than the transistor fast
       staircase at ss_cold (agreement bench, schematic arrays with the
       comparator and bias extracted)
     - The input-charge table holds the comparator's linear input charge,
       which Cp from the DAC deck already holds, so it was counted twice
     - The linear part is taken out of the table before use (0.5 LSB rms)
   * - Agreement 1.118 LSB rms at ff_hot with that linear part taken as the
       table's slope about 0 V
     - The table's input moves both plates apart, so its slope is
       (Cpp - Cpn) / 2, while Cp holds Cpp alone (137.6 fF and -75.6 fF at
       ff_hot, from an AC run of the comparator)
     - benches/model/input_cap.sp measures Cpp, and half of it per volt of
       differential input is taken out. The agreement bench then gave 0.5,
       0 and 0.5 LSB rms at tt, ss_cold and ff_hot (signoff sim, one run
       each).
   * - The DNL ramp stopped at codes 3 and 1020 at ff_hot and the bench
       failed
     - The comparator's input charge and the droop shrink the range by a few
       LSB, and the ramp passed full scale by 4 LSB only
     - The ramp passes full scale by 16 LSB at both ends
   * - The logic bench's noise tolerance read zero
     - The model's noise_v was set by an always block that ran before the
       comparator had read its parameters, and only MODE woke it again
     - noise_v also follows the comparator's noise parameters
   * - Icarus rejected the model's table functions
     - Icarus 13 takes no unpacked-array arguments, and ``table`` is a
       reserved word
     - Each module interpolates over its own arrays
   * - Every model run printed ``VVP ERROR: %cmp/u operand width mismatch``
       and took the default branch
     - ``case`` on strings in Icarus
     - if and else on string comparisons
   * - A call through the parameter package failed to compile
     - Icarus reads ``package::function(...);`` of a void function as a
       syntax error
     - The function is imported into the modules that use it
   * - One model record cost 0.9 ms a conversion
     - DAC weights summed in a loop at every step, droop updated at every
       event
     - Weights precomputed, droop brought up to date on CLKC rising only
       (0.6 ms)
   * - Ideal DNL read 0.134 LSB
     - kT/C noise spreads 16 conversions a code from 14 to 18
     - 32 conversions a code
   * - ``let x = (a > b)`` was rejected in ngspice's control language
     - ``>`` is read as output redirection in a let line
     - ``gt`` and ``lt``
   * - "no such variable" after a second analysis
     - Vectors of one plot are lost when the next ac or op makes a new one
     - Each value is computed inline or printed before the next analysis
   * - The slow-mode decision deck stopped with "timestep too small" at the
       first CLKC rise after a 31.6 mV input step made with ``alter``
     - The step on the floating comparator input in slow mode; gmin and
       input loads did not help
     - ``alter`` only for the bisection (steps up to 16 mV); the delay table
       runs as a second transient with PWL inputs of 1 ns edges
   * - reltol=1e-3 or trtol=20 cut the parameter run by 20 to 40 % but gave
       wrong decisions and thresholds
     - Too loose for a regenerative latch
     - reltol=1e-4 stays, with a 20 ns step limit
   * - The flow added 42 hold buffers (253 cells)
     - A hold margin of 0.2 ns against register loops that already had
       0.138 ns
     - HOLD_SLACK_MARGIN of 0.05 ns, no hold buffers, 211 cells
   * - The flow's own picture of the routed block was 389 kB
     - Its fill cells, drawn at full size
     - layout/png.py draws 6_final.gds at 700 pixels
   * - The planted DAC fault's run at tt, mismatch sample 4, stopped in the
       droop deck with "timestep too small" at the TRK edge, so the fault
       check saw an error in place of a missed row
     - A 200 ns step limit let the solver take a long step into the edge
     - A 20 ns step limit (3.9 s of CPU for the deck)
   * - The whole CI run took 34 minutes, 14 of them for the planted DAC
       fault, whose twelve model runs signoff gives two cores once the sine
       record has ended
     - A fault with fails = "spec:ROW" runs the row at every corner and
       mismatch sample, and each model run takes about 125 s
     - The fault runs the model bench at tt alone, on a clean copy and on
       the faulted one, and looks for the missed model_sndr_fast row. The
       configurations of the drawn blocks run beside the converter's in
       .ci/run, at a lower priority.
   * - Running the model bench's slow-mode decks, its ramp record and the
       agreement's transistor staircase in second processes cut a model run
       to 80 s of wall time, but the next CI run's sine record took over
       23 minutes in place of 16.5
     - The extra processes loaded every core during the spec phase, and the
       sine record, the longest single run, lost speed even with the extra
       processes at a lower priority
     - The benches run their decks one after another again
   * - The model bench stopped with "no such variable" once the array ran
       extracted
     - The DAC deck read the dummy unit from its device,
       ``@c.xdacp.xcd.c1[capacitance]``, and the extracted netlist renumbers
       its devices
     - The dummy is drawn as a copy of capacitor 0 and takes its measured
       value. Only the dummy's sum with Cp enters the model, so its own
       mismatch stays in Cp
   * - In the CI run of commit 044cf71 four of the model bench's twelve runs
       stopped with "timestep too small": the decision decks at ss_cold
       samples 2 and 4 and ff_hot sample 2, and the droop deck at ff_hot
       sample 1, so the model rows had no value
     - The decision decks ran with a 20 ns step limit on the 12u/1u input
       pair. The droop deck had lost the 30 fF that stood for the
       comparator input, and without it the switch's TRK edge stopped the
       solver
     - A 10 ns step limit in the decision decks, and the 30 fF back in the
       droop deck. The three corners then ran every sample through
       (``signoff sim`` of the model bench at each corner)
   * - In the CI run of commit 708a196 the agreement bench's fast decision
       deck at ss_cold stopped with "timestep too small" under the 10 ns
       limit, though every model run went through
     - The decision decks' input steps are sensitive to the step limit: the
       same deck ran through with 20 ns and 5 ns
     - A 5 ns step limit. All 29 decision decks of that run's model and
       agreement folders ran through with it by hand
   * - The leaf switch deck's operating point converges only through
       ngspice's transient fallback, because its on-resistance sources stand
       at 0.15 to 1.05 V while every supply starts at 0 V. Ramping them with
       the supplies cleared that at ss_cold, but the CI run of commit 539e725
       then stopped at ff_hot with "timestep too small" at the TRK edge
     - The ramped sources start the bootstrap loops from another state, from
       which the solver could not pass the TRK edge at ff_hot
     - The fixed sources are kept, as in the CI run of commit 044cf71, where
       every corner ran through. Sign-off notes the fallback for
       sample_switch_leaf

1.8 Continuous integration
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - A clean-clone ``.ci/run`` of commit 6179017 on another 8-core
       machine ended SIGNOFF FAIL: the sine record stopped at its 30-minute
       time-out, so conversion_tt had no value. The run took 49 minutes and
       318 CPU-minutes.
     - That machine ran one deck about twice as slowly per thread (wake at tt
       133 CPU-seconds against 64), and the five configurations started at
       once with every core each, up to forty decks on eight processors. The
       sine record's 925 CPU-seconds became over 1790.
     - .ci/run gives the runs jobs that add up to at most the physical
       cores, and starts the converter's run first. Every bench of
       signoff/radel.toml has a time-out of at least three times its run in
       the CI run of commit 1b7522f (doc/cpu_time.rst).
   * - On an 8-processor machine whose processors share four cores in
       pairs, eight jobs cost about 180 CPU-minutes for the whole sign-off
       alone
     - Two decks on one core each ran 1.4 to 1.6 times slower than alone
       (sine record 1414 CPU-seconds against 961)
     - The jobs follow the physical cores, not the processors
       (doc/cpu_time.rst, section 1)
   * - The sine record held 2390 MB by its end (commit 6179017, alone at tt)
     - ngspice kept every node of the extracted arrays at each of its 101,678
       time points
     - record.spice saves only the nodes that the record reads: 116 MB at
       commit 1b7522f, with the same sndr_db of 59.126
   * - A step limit of an eighth or a quarter of the bit period moved the
       sine record's sndr_db from 59.126 to 57.566 and 54.014 and saved
       under 3 % of its time
     - The clock and latch edges set most of the time points, not the limit
     - The limit stays at 20 ns
   * - On the machine whose processors share cores in pairs, crosstalk took
       344 CPU-seconds and agreement about 380 in one CI run, over a third
       of the 15 minutes that an earlier run there had given them (252 and
       about 280 s)
     - A deck's time depends on which decks share a core with it, by up to
       35 % between two runs
     - The time-outs were set again from the CI run of commit 1b7522f on
       eight separate cores: 25 minutes for crosstalk (380 s) and 30 for
       agreement (313 s)
   * - The first settling deck, four comparators over 9.85 us with a 1 ns
       step limit, took about 11 minutes a run on the extracted comparator
       and 314 CPU-seconds with a 2 ns limit, against 21 s on the schematic
     - ngspice's default sparse solver spent about 27 ms a factorisation on
       the coupled extracted comparators (111 of 141 s in a short
       comparator_delay run at ss_cold)
     - One deck a mode with two comparators and a short record, and KLU
       (``.option klu``) in the decks that hold comparators but no array:
       15 and 13 CPU-seconds at ss_cold, comparator_delay 56 s against
       about 140. The converter decks keep the default solver, on which a
       staircase ran 17 s where KLU took 24 s, and tail_delay, which holds
       the arrays, did not finish in 5 minutes with KLU

1.9 Analog core bench
---------------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The first core bench ran on the leaves' schematics although
       signoff/radel_core.toml gave every leaf its layout
     - The configuration listed radel_core with its schematic, and a listed
       parent hides its leaves' layouts
     - Only the four leaves are listed, and benches/core.sp includes
       netlist/radel_core.spice until the core's own layout is listed
   * - Ct from the VREF charge of each conversion step read 7.59 pF against
       6.50 pF from the array deck (tt, extracted leaves), with a 3.9 %
       misfit between the steps
     - Most of a step's VREF charge only circulates between capacitors that
       are already on VREF, while each bottom plate's own capacitance to VSS
       and to the other bottom plates (up to a fifth of capacitor 0) draws its
       full charge from VREF
     - Ct comes from four steps of every UPN and UPP line with the switches
       closed, where the inputs hold the top plates and pass exactly the
       switched capacitors' charge: 6.4987 pF against 6.4981 pF from the array
       deck's AC run
   * - core_weight_error reads 0.96 LSB at tt, 0.75 at ff_hot and 0.31 at
       ss_cold on the leaf-extracted core, against 0.25 (core bench)
     - Capacitor 8's differential step at full scale is short of its share
       while 7 and 6 are long. The VREF half that falls from 1.05 V moves its
       top plate 2.0 % less than the VSS half that rises from 0.15 V, so the
       plate near 1.05 V carries about 130 fF more. It is the comparator's
       input: with a fixed 100 fF in its place the same deck reads 0.04 LSB
       at tt, and the schematic leaves read 0.90 LSB
     - The weights come from two conversions that start half an LSB either
       side of zero (codes 512 and 511). The full-scale figure is printed as
       weight_err_full_scale_lsb, 1.00 LSB at tt and 0.79 at ff_hot on the
       extracted core
   * - core_weight_error from the conversions half an LSB either side of zero
       reads 0.31 LSB at tt (capacitor 7) and 0.20 at ff_hot (capacitor 6)
       on the extracted core, with pn_err_lsb at most 0.011
     - Capacitor 8's step still takes the plates to 0.38 and 0.82 V, where
       the comparator's input capacitance differs from that near balance.
       Once the plates are close, the undriven plate also follows the driven
       one through the input pair, by 0.13 % of the step for capacitor 6 and
       0.82 % for capacitor 0 at tt, so the differential steps of capacitors
       5 to 0 read short
     - The input pair went from 18u/1u to 12u/1u (see below), after which
       the extracted core reads 0.243 LSB at tt, 0.141 at ff_hot and 0.165
       at ss_cold
   * - core_full_scale read 3.105 % at ff_hot on the extracted core (2.47 %
       at tt), against 3 %
     - Cp at ff_hot was about 190 fF, most of it the comparator's 18u/1u
       input pair, whose gate capacitance grows as a top plate rises
       towards 1.05 V, and 9.3 fF of TOP route
     - Input pair 12u/1u (eight 1.5u units in the quad). The extracted core
       reads 2.56 % at ff_hot, 2.08 % at tt and 1.69 % at ss_cold. The
       preamplifier gain at ff_hot with 1.08 V falls from 5.63 to 5.41
       (fast mode, 0.72 V), still over 5
   * - The narrower quad moved every pin of the comparator 1.5 um up, and
       the core's LVS lost CLKC, OUTP, OUTN and both inputs
     - The core's wiring meets the comparator's pins and columns at fixed
       offsets from its top edge
     - The quad rows keep the height of the 2.25u units, so the cell keeps
       its 83.0 x 154.65 um outline and its pins
   * - switch_droop read 0.283 LSB at ff_hot on the drawn core with PD high
       (0.254 LSB with 1.08 V), against 0.228 on the leaf pairs
     - Gate leakage of the comparator's input pair on each top plate. With
       PD high the pair's source and drains are parked at VDDA, so the gate
       on the lower top plate leaks the most. A DC operating point of one
       12u/1u device at ff and 85 C gives 149 pA with the gate at 0.15 V and
       2 pA at 1.05 V, the drains and source at 1.32 V. With the pair running
       (source 0.6 V, drain 1.0 V) the two gates leak 27 pA and -97 pA, so
       powering the comparator does not remove it
     - First attempt: the 12u/1u pair above, one third less gate. The drawn
       core reads 0.266 LSB at ff_hot and 0.247 with 1.08 V. switch_droop
       stays on the pending list
   * - The agreement bench read 0.71 LSB rms at tt (0.5 with the DAC deck's
       Cp) when the model took the core's Cp of 154.5 fF as it is
     - The core's full-scale steps hold all the charge that the comparator's
       input draws, and the model draws the nonlinear rest of that charge
       again on top of Cp
     - That rest, over the swings of the core's two conversions, is taken out
       of Cp: 149.3 fF at tt and 145.1 fF at ss_cold, against 149.8 and
       144.2 fF from the DAC deck's AC run. Agreement then read 0.5 LSB rms
       at tt and 0.79 at ss_cold, as before (0.35 at ss_cold with the raw
       131.3 fF)
