Design review
=============

The plan was read by reviewers who had no part in it, each hunting one kind of fault across
the whole design (ordinary operation, limits and mode changes, budgets). They worked by reading
and arithmetic. Every finding was fixed in the plan before design work began, and no
requirement was eased. The last column names what covers each finding in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The comparator clock falls at the rising edge that also clocks the controller, and the
       comparator resets its outputs within 0.3 to 0.5 ns. A routed clock tree plus hold time
       lets the controller capture the reset state, so every input converts to 0.
       Co-simulation hides it because it has no clock insertion delay.
     - serious
     - A set-reset latch of kit NAND2 cells holds each decision through the reset. The flow
       constrains ``cmp_p`` and ``cmp_n`` with input delays measured on the comparator.
     - Bench ``dc_codes_late_clock``: the same conversion with the controller's clock 0.5 ns
       later than the bridges, row ``late_clock_code_shift`` (no change of code) at ss_cold
       and ff_hot. Row ``hold_slack`` of the routed controller, whose comparator inputs carry
       the delays measured on the comparator and its latch.
   * - 2
     - ff, 125 C, input at 0 V, hold: a plain bootstrapped switch sits at Vgs = 0 and leaks
       0.1 to 0.45 uA into 5.4 pF, a droop of 3.4 to 14 LSB in fast mode and four times that
       in slow mode.
     - serious
     - T-switch: two series devices with the midpoint tied to VCM in hold. The droop budget
       is 0.5 LSB in both modes.
     - Bench ``hold_droop`` at ff_hot with the plate at 0, 0.5 and 1.0 V, rows
       ``hold_droop_fast`` and ``hold_droop_slow`` (at most 0.98 mV over one clock). The
       model carries the measured drift of every clock in hold, and ``make sine-ff-hot``
       converts a sine on transistors at ff_hot (design notes).
   * - 3
     - Codes 4 and 1019: the output clamps at 0 and 1023, so an outward error at the ends
       cannot show, and a 2 % gain error passes the accuracy row there.
     - serious
     - The end inputs are the centres of codes 7 and 1016, 7.5 LSB inside the ends.
     - Rows ``dc_error`` and ``model_agreement`` at codes 7 and 1016. The planted fault
       ``top_plate_strap_load`` adds 1 % of top-plate load and fails ``dc_error_ends_tt``
       (codes 7 and 1016 at tt) at -7 and +7 LSB.
   * - 4
     - P and N halves interleaved in one array: long side-by-side top-plate straps couple
       61 to 123 fF, a gain error of 10 to 19 LSB at codes 129 and 895.
     - serious
     - Each half is its own common-centroid sub-array, mirrored, with a grounded shield
       between. The budget is Cp + 2 Cx at most 27 fF a side.
     - The analog configuration ``signoff/cdac_array.toml``: DRC, LVS and the row
       ``array_top_plate_load`` (Cp + 2 Cx of the extraction, at most 12 fF, the array's
       share). Rows ``dc_error`` at codes 129 and 895 and ``top_plate_load`` on the extracted
       array.
   * - 5
     - CI run time: the benches as first planned came to 350 to 400 CPU-minutes.
     - serious
     - A run-time budget, short fault benches, VCM and VREF initialised, the model's
       agreement taken from the dc_codes run itself.
     - Each bench was timed once at tt (see the design notes), and ``.ci/run`` prints its
       wall time, its CPU time and each bench's time. See finding 12.
   * - 6
     - The controller runs in Verilator and draws no supply current, so power "on
       transistors" leaves out up to 60 of about 120 uW.
     - moderate
     - The power benches hold the routed controller as kit-cell SPICE, and stay pending
       until they do.
     - ``power_fast`` and ``power_slow`` hold the routed controller as kit-cell SPICE with its
       wire loads and print the analog, controller and total figures.
   * - 7
     - Code 1016 at tt: a model that takes only the array's wiring and VREF = 1.0 V misses
       about 18 fF of switch and comparator load and a 1.7 mV VREF drop.
     - moderate
     - The model takes the whole top-plate load from block runs at the same corner and VREF
       at the pin.
     - Row ``model_agreement`` on every dc_codes run, row ``model_load_closure`` (the load
       that the model sums from its parts against the assembled top plate, within 1 fF), and
       the planted fault ``model_omits_comparator_load``, which moves that figure to
       -5.9 to -7.1 fF.
   * - 8
     - VCM rises to about 0.65 V as step 2 settles, where the NMOS of a VCM gate sized at
       0.5 V is near cut-off.
     - moderate
     - The VCM gates are sized over VCM = 0.50 to 0.65 V at ss_cold.
     - Bench ``dac_settle`` on the fourth back-to-back conversion at every corner, and
       ``driver_step`` with VCM held at 0.65 V.
   * - 9
     - Power-up with rst_n low: if reset meant track, the bootstrap capacitor would never
       charge, and the first conversion would convert stale charge and still raise ``valid``.
     - moderate
     - Reset holds the switch open, and the first conversion after reset raises no ``valid``.
     - Bench ``startup``: every capacitor empty, rst_n low for 1 us (the shortest reset
       the datasheet allows), row ``startup_error`` on the first valid conversion at ss_cold
       and ff_hot.
   * - 10
     - Slow mode at ss_cold: a switch in series between the first-stage output and the extra
       capacitor has Vgs near Vth, so the capacitor never loads the output.
     - moderate
     - The extra capacitors hang on the first-stage outputs and ``slow`` grounds their far
       plates.
     - Bench ``comparator_slope`` at ss_cold and ff_hot, row ``slow_slope_ratio``.
   * - 11
     - The SNDR budget gave its noise powers in uV^2 where mV^2 was meant.
     - minor
     - Units corrected.
     - ``tests/test_budget.py`` checks the budget against LSB^2/12 = 0.318 mV^2.

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed by running its CI on a clean clone, reading every netlist
and bench, running block benches at tt, ss_cold and ff_hot, and trying the README as a new
user would. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - CI on a 2-core machine: 158 CPU-minutes of runs, about 200 CPU-s a whole-circuit run,
       most of it the 832 devices of the bit drivers.
     - serious
     - Skewed bit drivers of 18 devices (44 before), a reset of 1.75 clocks with the
       references charged, a start-up reset of 1 us, the late-clock row at two corners.
     - ``.ci/run`` prints the CPU time of the whole run and each bench's time: 136
       CPU-minutes for the CI run of commit c1785e9, with the model, the flow, the logic
       benches and the power benches with the routed controller (180 allowed). A dc_codes run at tt took 100 CPU-s
       alone (design notes).
   * - 13
     - ff_hot, code 7: the top plate sits near 0 V through D9, and Ms2 at Vgs 0 lifts it
       0.65 mV in a fast clock and 2.84 mV in a slow one. The droop bench held the plate at
       0.5 V.
     - serious
     - The switch gate is held about 0.12 V below ground in hold.
     - ``hold_droop`` with the plate at 0, 0.5 and 1.0 V over one fast and one slow clock at
       ff_hot; row ``slow_mode_ff_hot`` at codes 7 and 1016.
   * - 14
     - 1.0 V input at ff_hot, 1.32 V: the boosted gate reaches 2.21 V, and Moffc sees 1.70 V
       drain to source while it conducts.
     - serious
     - Moffc doubled so that sd follows the gate. What the boosted gate imposes is listed.
     - ``switch_stress`` with ``SWSOA`` = 1, rows ``switch_stress`` and
       ``switch_pulldown_vds``; listed cases ``switch_boosted_node`` and
       ``switch_stress_crossing``.
   * - 15
     - Code 1016 at tt: top-plate load 32.3 fF a side against 27 fF.
     - serious
     - Ms2 narrowed (switch 6.6 fF), the drawn array's edge kept out of reach of vss
       (11.5 fF).
     - Rows ``top_plate_load`` (whole load, extracted array), ``switch_load`` and
       ``array_top_plate_load``.
   * - 16
     - The comparator's offset with mismatch was never measured.
     - serious
     - Pair at L 0.26 um. The untrimmed DC error budget with the offset is in the design
       notes.
     - ``comparator_offset`` over 30 seeds at each corner, rows on its sigma and mean in both
       modes.
   * - 17
     - A slow-mode capacitor that never connects leaves ``slow_slope_ratio`` at 1.
     - moderate
     - The capacitance itself is held to its design value.
     - Row ``slow_mode_capacitance`` on ``comparator_slope``.
   * - 18
     - ``.ic`` on VREF and VCM left the kit's capacitors empty behind their series resistor.
     - moderate
     - The inner node of each decoupling capacitor is set too, and VCM starts at its level
       in steady operation.
     - ``benches/charged.inc``; ``vcm_ripple`` (``make vcm-ripple``), recorded in the design
       notes.
   * - 19
     - The comparator's decision fans out from the latch to the bit register and to the up
       and down registers.
     - moderate
     - One flop per decision, the only register that samples it; the DAC lines are decoded
       from those flops.
     - The cocotb bench ``logic`` (every code in both modes against the model, a quarter of
       the decisions late in the low phase), rows ``logic_failures`` and ``logic_coverage``.
   * - 20
     - ``make conversion`` printed raw figures and failed on the unmeasured model row after
       three silent minutes.
     - minor
     - A table of input, expected code, code and error, with the expected time printed
       first, and exit 0 when every code is produced.
     - ``tools/conversion.py``, the README's first command.


Review of the specification built
----------------------------------

With every binding row met, the project was reviewed again by running its CI on a clean clone,
plotting a conversion pair at tt, rerunning block benches on a copy, switching the kit's
mismatch on one device group at a time in the comparator's offset bench, and breaking the
model's error terms in a copy. The repairs below were made before any more blocks are drawn.
Rows 21, 23, 24 and 32 to 34 live in the array's drawing and in the placement of the blocks
around it, and are taken up with the drawn switches and comparator; they stand open in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - VREF charges VCM at every conversion: at tt VCM rises from 0.518 to 0.735 V at the
       second step, and VREF delivers 4.4 to 4.6 pC after that edge where the MSB move needs
       1.72 pC.
     - serious
     - The array's bottom plates are grouped so that few plates of different groups meet
       (finding 32); 0 V sources on the drivers' VREF and VCM feeds in ``adc_core`` show the
       charge of every conversion.
     - Rows ``vcm_peak`` (0.65 V), ``vref_charge`` and ``vcm_charge`` (10 % of the
       switching-energy routine) on every ``dc_codes`` run at every corner.
   * - 22
     - Comparator offset sigma 9.2 mV in fast mode, set by the kit's length mismatch and an
       exposed latch.
     - serious
     - The offset bench read 1.55 times too high, because its input load had not settled
       when the clock fell; each bisection step now starts from its own levels. The pair at
       3.5/1.0 um (same width, twice the area), the latch and hold devices at 2/0.5 um:
       3.7 to 4.1 mV at every corner and mode (design notes).
     - ``comparator_offset`` over 30 seeds at each corner, rows
       ``comparator_offset_sigma_fast`` and ``_slow`` tightened from 12 to 6 mV.
   * - 23
     - The top plates carry no wire from the array's edge to the switch and comparator.
     - serious
     - The straps leave the array over the top row's inner unit, and ``adc_core`` and the
       load bench carry 1.0 fF a side for the wire beyond it (``top_strap``), which the model
       sums as a block run of its own.
     - Rows ``top_plate_load`` (27 fF) and ``model_load_closure``.
   * - 24
     - The planted top-plate fault says it mistypes a strap estimate that the product lacks.
     - minor
     - The patch types the strap estimate in picofarads for femtofarads, and says so.
     - Fault ``top_plate_strap_load`` on row ``dc_error_ends_tt``.
   * - 25
     - A flipped settling or coupling sign, or a doubled droop, in the model leaves every
       test passing.
     - moderate
     - Known-answer tests of every error term and of the load sum.
     - ``tests/test_model_terms.py``; faults ``model_settling_sign``,
       ``model_coupling_sign`` and ``model_droop_doubled`` in ``signoff/adc.toml``.
   * - 26
     - The flow's comparator input delays are typed in from an earlier run, one of them from
       a run CI does not make, and the derate row prints the script's own constant.
     - moderate
     - ``make flow`` runs ``cmp_delay`` at ss_cold and ff_hot and writes the delays into the
       constraints (``flow/make_sdc.py``); the derate is read back from OpenSTA as the ratio
       of one path's arrival with and without it.
     - Rows ``setup_slack``, ``hold_slack`` and ``flow_derate``; ``flow/test_flow.py``.
   * - 27
     - The whole-circuit benches start VCM 41 mV above VREF/2 at every corner, a figure
       from one tt run.
     - minor
     - Each run reads VCM's time constant from its own relaxation and prints how far the
       judged conversion starts from VCM's steady level.
     - Rows ``vcm_from_steady_fast``, ``_slow``, ``_slow_ff_hot``, ``_late_clock`` (1 mV)
       and ``vcm_first_from_steady_power_fast`` and ``_slow`` (5 mV).
   * - 28
     - ``.ci/run`` installs nothing and stops on a tool that Debian's packages serve.
     - minor
     - ``.ci/run`` installs make, Icarus Verilog, Verilator, Yosys, Netgen, KLayout, patch
       and pip where missing, and names any tool of the machine's own build that is.
     - ``.ci/run``.
   * - 29
     - ``rst_n`` goes straight into the flops' reset pins.
     - moderate
     - Two-flop synchroniser, asynchronous assertion and synchronous release.
     - Benches ``logic`` and ``logic_reset``; the flow's recovery and removal checks.
   * - 30
     - At ss, 1.32 V, -40 C the pull-down cascode Moffc sees 1.677 V while it conducts.
     - moderate
     - Moffc at 16/0.26 um, whose lower threshold keeps sd higher while the gate is boosted,
       Mi2n and Mq at 8 um, and 19 fF on se, which kept Mi4n's gate under 1.6 V at the same
       crossing.
     - Rows ``switch_pulldown_vds`` (Moffc, Mi2n and Mq while each conducts) at ff_hot and
       ``switch_pulldown_vds_crossing`` and ``switch_stress_crossing`` at ss_cold with the
       supply at 1.32 V.
   * - 31
     - The datasheet gives 298.2 C·VREF² of switching energy with the paper's 26.4 not
       reconciled.
     - minor
     - The order of the moves explained in the datasheet and the design notes.
     - ``tests/test_energy.py`` (the lower MSB moved a step earlier gives 170.2).
   * - 32
     - The extraction puts 2.18 pF on each MSB plate, which carries 2.1 to 2.9 pC from VREF
       to VCM at the second step.
     - serious
     - Each half holds the MSB in two opposite quadrants, and each row's track runs to the
       nearer of two trunk bundles: 0.10 pF from the MSB plate to the other groups, 0.51 pF
       in all (design notes).
     - Rows ``vcm_peak``, ``vref_charge`` and ``vcm_charge``; ``dnl`` and ``dnl_nominal``
       for the new placement.
   * - 33
     - A VREF-charge row over the whole period fails on a correct circuit.
     - serious
     - The rows read the drivers' feeds alone. The routine (``energy.conversion_supplies``)
       counts the track reset and the extracted bottom-plate wiring, and takes VREF at the
       pin and VCM at each decision from the run.
     - Rows ``vref_charge`` and ``vcm_charge``; known-answer tests in
       ``tests/test_energy.py``.
   * - 34
     - Straps leaving the array at mid-height would be 54 um, and the block shares add to
       30 fF before any strap.
     - serious
     - Straps from the top row; the 27 fF is array 6.5, straps 1.0, switch 8, comparator 10
       and 1.5 for the macro's wiring, each block's row at its share.
     - Rows ``array_top_plate_load`` (``signoff/cdac_array.toml``), ``switch_load`` (both
       configurations), ``comparator_load``, ``top_plate_load``.
   * - 35
     - An ``.ic`` on a capacitor that extraction renamed leaves it empty with only a warning.
     - serious
     - Every charged run judges its capacitors at the first time point and fails on a name it
       cannot find.
     - Rows ``start_state_fast``, ``_slow``, ``_slow_ff_hot``, ``_slow_ss_cold``,
       ``_late_clock``, ``_power_fast`` and ``_power_slow`` (1 mV).
   * - 36
     - The synchroniser adds two clocks to every whole-circuit run, and the power benches
       take 29 of 136 CPU-minutes.
     - moderate
     - ``rst_n`` held for a quarter clock with the clock's first edge a quarter clock later;
       power over one period from clock 1 of the first conversion.
     - ``.ci/run`` prints the total: 7,538 CPU-s (125 CPU-minutes) for the CI run of commit
       8c797d6 and 7,696 CPU-s (128) for that of commit 87a39dc, over the 125 allowed then;
       7,410 CPU-s (123) with the drawn switch and comparator (commit ec0fec6), inside the
       145 allowed at that stage, of it 509 and 558 s in ``power_fast`` and ``power_slow``
       (design notes).

Review of the repairs and of the plan for the drawn drivers and divider
-----------------------------------------------------------------------

The repairs of rows 21 to 36 were reviewed by running their CI on a clean clone, reading every
changed netlist and bench, and rerunning the waves and offset benches on a copy (rows 37 and
38). The plan that followed, for holding VCM where the decisions need it and drawing the bit
drivers and the divider, was then read against the project's own switching-energy routine and
one offset run (rows 39 to 47). Rows 44 and 45 concern the macro, which is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The comparator's offset moves with its common mode, and D8 is decided at another common
       mode than D9: half the array sits on VCM at D8, a quarter at D7, an eighth at D6, and
       VCM stood 0.73 V at D8 after the second step's charge. Without redundancy D8's offset
       less D9's is a DNL step at codes 256 and 768 (about 0.7 LSB for the worst of 100 seeds
       at 0.56 V), which no row saw.
     - serious
     - The divider's tap at 3/8 VREF, so that VCM is back near VREF/2 by D8 (row 39). The model
       takes each decision's offset at that decision's common mode, from the offset at VREF/2
       and its change over a 60 mV step measured on each seed, with VCM at each decision from
       the second step's charge, the decoupling and the divider.
     - Rows ``decision_common_mode_fast``, ``_slow``, ``_slow_ff_hot`` and ``_slow_ss_cold``
       (30 mV; +13.7 to +17.6 mV fast and -13.2 to -17.5 mV slow in the CI run of commit
       015defd to 4954f15); the ``dnl`` row with the term in, each DNL sample with its own
       comparator (0.366 LSB at worst);
       row ``cm_d8_model`` (model against transistors, 10 mV); ``tests/test_cm_offset_term.py``
       and the planted sign slip ``cm_offset_term_sign``.
   * - 38
     - ``valid_clock`` printed -3 in every whole-circuit run, because under ``uic`` the kit
       buffer on ``valid`` glitches over its threshold at 14 ps, so "no valid in the first
       conversion" was checked only on the controller's RTL.
     - minor
     - Both measures start at the first conversion.
     - Rows ``first_valid`` (0) and ``valid_clock`` (27) on one dc_codes run at every corner.
   * - 39
     - The plan put 2.1 pC into VCM and counted the second step's kick twice. The routine gives
       256 C VREF for every code with the lower side's moves together, and in steady operation
       VCM at D8 stands (Q/C) e^(-t/tau) / (1 - e^(-T/tau)) above the tap, so the common mode at
       D8 was 58 to 61 mV high in fast mode and 41 to 43 mV in slow mode. Decoupling alone
       would need 114 to 196 pF, and a low enough Thevenin resistance a 10 mV VREF drop.
     - serious
     - The tap below VREF/2, one tap for both modes, at no cost in power or area: first
       0.4 VREF (D8 still 25 mV high in fast mode), then 3/8 VREF. The drivers' VCM gates are
       judged at 0.35 and 0.65 V, the range VCM now spans with margin.
     - The decision common-mode rows; ``driver_settle`` at VCM 0.35 and 0.65 V in
       ``signoff/adc.toml`` and ``signoff/dac_driver.toml``; design notes.
   * - 40
     - An offset per decision from two bisections at 0.19 mV steps is mostly quantisation, and
       a comparator of its own for each DNL sample at that cost was about 47 CPU-minutes.
     - serious
     - The change over the step from a second bisection centred on the first (11.7 uV), in
       one ngspice process with both modes, each evaluation from the operating point and
       stopped once an output has decided.
     - ``tests/test_comparator_cm_offset.py``; the ``dnl`` row; ``.ci/run``'s total.
   * - 41
     - Neither work item fitted its run-time total.
     - serious
     - The cheaper term of row 40; 185 CPU-minutes for this stage.
     - The total that ``.ci/run`` prints: 9,108 CPU-s (151 CPU-minutes) for the CI run of
       commit 015defd, 9,549 CPU-s (159 CPU-minutes) for that of commit 6957d67 and 9,931 CPU-s
       (165 CPU-minutes) for that of commit 4954f15.
   * - 42
     - A flat extraction keeps none of the schematic's hierarchy, so a start state written for
       the schematic's instance names names nothing there, and ngspice stops.
     - serious
     - The drawn divider's start state names its capacitors as Magic numbers them in the
       block's extraction. The macro's own start state follows with the macro.
     - Rows ``start_state_*`` on every charged run.
   * - 43
     - Once the drivers are drawn the benches simulate their extraction, so a planted fault that
       edits ``circuits/dac_driver.sp`` changes only the LVS reference.
     - serious
     - The VCM-gate slip is planted in ``layout/dac_driver.py`` and built by ``make layout``.
     - The fault ``b7_vcm_gate_from_b3`` on ``driver_settle``.
   * - 46
     - ``dc_codes_slow`` ran at tt and ff_hot only, so the slow-mode common-mode row had no
       run at ss_cold.
     - moderate
     - One slow-mode run at ss_cold, code 768.
     - Row ``decision_common_mode_slow_ss_cold``.
   * - 47
     - The row's reason said 30 mV keeps a decision's offset within 0.2 LSB of D9's; at about
       23 uV per mV for the worst of 100 seeds it is 0.36 LSB.
     - minor
     - The reason corrected.
     - The ``about`` of ``decision_common_mode_fast``.

Faults found while drawing the core
-----------------------------------

Drawing the switch, the comparator, the bit drivers and the divider, reworking the array and
wiring the charge rows uncovered these, and a settling run with the reference through higher
source impedances uncovered D13. They are numbered apart from the review's own findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The kit's nmos cell draws Metal1 over every source and drain strip, so Ms2's drain
       couples 1.03 fF to the midpoint and the drawn switch loads the top plate with 7.6 to
       7.8 fF against 6.6 fF on the schematic.
     - moderate
     - Ms2's drain strip is the output port itself; the switch keeps an 8 fF share of the
       budget rather than a narrower Ms2, which its on-resistance (187 ohm at ss_cold) does
       not allow.
     - Row ``switch_load`` in ``signoff/bootstrap_switch.toml`` and ``signoff/adc.toml``.
   * - D2
     - Each 1.75 um finger of the comparator's input quad brings about 0.5 fF of its own
       (poly end caps, gate contact, the cell's Metal1), so the drawn comparator loads each
       top plate with 9.3 to 9.6 fF against 7.65 fF on the schematic.
     - moderate
     - Short gate leads over their own gates and one crossing at a right angle; the
       comparator's share is 10 fF, the architecture's input budget.
     - Row ``comparator_load``.
   * - D3
     - Bands of MSB rows on the top and bottom edges put 80 of 92 edge units in the MSB, and
       the nominal DNL rose from 0.12 to 0.40 LSB.
     - serious
     - The MSB in two opposite quadrants of each half, b7 and b6 tiles placed for their
       share of the edge.
     - Rows ``dnl_nominal`` and ``dnl``.
   * - D4
     - Half of the array's 9.7 fF top-plate load was the fringe of the edge strips into the
       substrate; with the straps and the drawn blocks the whole came to 28 fF.
     - serious
     - A TopMetal1 face over each dummy's MIM, on its own plate: 5.89 fF.
     - Row ``array_top_plate_load`` (6.5 fF) and ``top_plate_load``.
   * - D5
     - The drivers' side of the new sense sources started at 0 V under ``uic``, and their
       junctions took 4 mV off the VCM decoupling in the first step.
     - moderate
     - ``charged.inc`` sets those nets too.
     - Rows ``start_state_*``.
   * - D6
     - With one VCM level for the conversion the routine's VCM charge was 15 % off at
       ff_hot, because VCM falls from 0.63 to 0.51 V after the second step and the plates on
       it follow.
     - moderate
     - The routine takes VCM at each decision from the run; the off VCM gates' leakage at
       ff_hot (about 1.3 uA) is not counted and stays inside the 10 %.
     - Row ``vcm_charge``.
   * - D7
     - With its estimated wire loads taken out, the drivers' schematic gives a negative dead
       time (-11.5 ps) at ss_cold, where the ground and VCM switches of one bit overlap.
     - moderate
     - The benches simulate the drawn drivers, whose gate wiring gives 78 ps at ss_cold.
     - ``driver_step`` prints ``bbm_dead_ps`` (no row holds it; design notes).
   * - D8
     - With the drivers drawn and the lines to the array estimated, the drivers' VCM charge
       read +9.68 % against the routine, which counted only the array's own bottom-plate
       wiring.
     - moderate
     - The routine also counts the drivers' output wiring and the top level's lines.
     - Rows ``vref_charge`` and ``vcm_charge``; ``tests/test_bottom_couplings.py``.
   * - D9
     - With the drivers drawn, VCM's steady level at a conversion's start spreads by 19 mV over
       the corners, and one start put the judged conversion 1.35 mV and 1.27 mV from steady at
       ss_cold and ff_hot.
     - moderate
     - VCM's fast start falls 80 mV per volt of supply.
     - Rows ``vcm_from_steady_*``.
   * - D10
     - The divider's capacitors go by Magic's numbers in its extraction, which any change to
       the drawing can shift.
     - minor
     - ``charged.inc`` names them as extracted; a name that is gone fails the start check.
     - Rows ``start_state_*``.
   * - D11
     - The kit's PCell library writes fixed file names into the temporary folder while it
       loads, so two layout builds at once (two planted faults) broke each other.
     - minor
     - Every layout script loads the library through ``layout/kit.py``, which gives each
       build a temporary folder of its own.
     - The planted faults of ``signoff/adc.toml`` and ``signoff/dac_driver.toml``.
   * - D12
     - The model reruns the driver bench through its own ngspice, where the drivers' gate
       nets probed by their schematic names (``xdut.xbit7.ref_gate``) do not exist in the
       flat extraction, so the first CI run with the drivers drawn gave no SNDR.
     - moderate
     - The bench probes the names that the drawn driver labels in its top cell.
     - Rows ``sndr_fast`` and ``sndr_slow``.
   * - D13
     - The datasheet named no source impedance for ``vref``; every bench drives it through
       50 ohm, and from a few hundred ohms the second DAC step misses 15 ns.
     - minor
     - The ``vref`` row asks for 50 ohm or less.
     - Datasheet, Ports.
