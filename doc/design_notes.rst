Design notes
============

Each entry is a failure met while building the converter, with its cause and the fix. Figures
name the run that gave them (``signoff sim signoff/adc.toml BENCH --corner CORNER``, or the
scratch run named).

Whole circuit
-------------

No operating point for the whole circuit
   The first dc_codes run at tt stopped with "Transient op failed, timestep too small" and
   NaN on every node. In reset the switches are open, so both top plates float between
   capacitors and the DC problem has no unique solution. We now start the transient with
   ``uic`` and set VREF and VCM to their DC levels with ``.ic``. The 5.75 clocks of reset
   settle the rest, and the start-up bench covers the case where nothing is initialised.

Controller outputs above bit 31 read wrongly
   ngspice's Verilator shim tests each output bit with ``1 << i`` on a plain int, so in a
   52-bit output vector bits 32 and up would read bits 0 to 19 again. A first try with two
   libraries, each carrying half of the outputs from its own copy of the controller,
   crashed ngspice with a segmentation fault as soon as both were loaded (both export the
   same ``Vlng`` class). The wrapper now has one input vector and two output vectors of 22
   and 30 bits, and the Makefile stops if vlnggen does not keep them in that order.

Whole-circuit run time
   The first dc_codes run (tt, code 768) took 350 CPU-seconds against a budget of 180. Two
   causes: ``tran 0.1n`` also caps the step at 0.1 ns, and XSPICE silently drops ``trtol``
   to 1 whenever A devices are present. With the print step at a 35th of a clock and
   ``set xtrtol=7`` the same run took 160 CPU-seconds and gave the same code (771). The
   matrix load dominates: of 26 s spent on three clocks, 7 s went to the 1024 unit
   capacitors and the rest to the PSP transistors (1,181 in the whole circuit now, counted
   in the flattened netlist of a dc_codes run, with 1,034 capacitors). With the blocks as
   they stand now, one dc_codes run alone at tt (code 895) took 181 CPU-seconds on the
   machine of the CI run of commit 39acdcc and 211 on the machine of 2026-12-24 (commit
   0041ef1): over the budget, which stays open as ``run_time_budget`` in the pending list.
   That run made 27,563 Newton iterations over 5,815 accepted and 1,786 rejected time
   points, at about 7 ms of device load each.

Run time against accuracy (listed case)
   Three more cuts were tried on copies of that deck, each alone, on 2026-12-24: a reset of
   2.75 clocks instead of 5.75 cut the time points by 4 %; a largest step of 2 ns instead of
   the 1 ns print step cut the iterations by 4 %; reltol 3e-4 instead of the project's 1e-4
   cut them by 26 %. With the last two the run took 152 and 174 CPU-seconds in two runs
   alone (the same deck and time points both times: this machine's timing varies by about
   15 % from run to run), and all eight inputs at tt gave the same codes as at 1e-4, as did
   codes 7 and 1016 at 3e-5. Slow mode moved at once (code 7 at tt: 1 at 3e-4, 3 at 1e-4
   and at 3e-5), so only the fast-mode decks took the change (commit 72e2661). Its CI run on
   a clean clone then failed: ss_cold codes moved by up to 2 LSB (dc_error at ss_cold from
   -3..+3 to -5..+5), and the late-clock row saw a 2 LSB shift at ss_cold (896 on time, 898
   late) that is the integrator's, not the circuit's. Reverted (commit 2060b00). At ss_cold,
   reltol 1e-4 and 3e-5 give the same codes at inputs 7, 895 and 1016 (4, 898, 1019), so
   the figures at 1e-4 stand. The tolerance is part of the accuracy of every code figure;
   the run-time budget stays unmet rather than bought with it. What is left is fewer
   devices a run (the routed controller will add some) or fewer runs in CI.

Bootstrapped switch
-------------------

Input shorted at the opening edge
   The midpoint tie and the bootstrap capacitor's bottom-plate discharge were first driven
   from the first inverter, so they turned on while the gate was still high. The input was
   then pulled through the 1 kohm source (sample errors of -13 mV at 0 V and -26 mV at
   1.0 V). Both now take a slow third inverter that rises only once the gate has fallen.

Input-dependent charge injection
   The charging PMOS fought the gate pull-down, and the bootstrap capacitor drew the
   difference from the input, which added 4 mV of injection (2.7 mV of it input-dependent at
   tt). A small kick capacitor onto that PMOS gate turns it off first and cuts the
   input-dependent part to 0.3 mV.

Kick capacitor too large
   At 5 x 5 um the kick capacitor lifted the PMOS gate above the capacitor's top plate, so
   1.55 V stood across its gate and drain at tt. At 3.5 x 3.5 um this is 1.29 V with the same
   injection.

Gain error at the ends of the range
   The first full set of dc_codes runs at tt gave -5, -4, -3, 0, 0, +3, +4 and +5 LSB at the
   eight inputs: no offset, and a gain error of 1 % that left no margin at codes 7 and 1016.
   Top-plate parasitics attenuate the DAC steps but not the sampled input, and the
   reference drops 1.85 mV across its 50 ohm source. The array's estimated wiring was 20 fF a
   side plus 2 fF between the halves, close to the whole 27 fF budget on its own. It now
   carries its share of that budget (11 fF and 1 fF), which the drawn array must meet in its
   extraction row.

Bottom-plate drivers
--------------------

MSB step too slow
   The lower side's second step first took 6.9 ns at tt on the driver bench. The 6 um MSB
   PMOS spent about 3 ns in saturation lifting its plate by a whole volt while the rest of
   the array held the top plate. A 12 um device, sized for slew rather than resistance,
   brought it to 4.4 ns.

Time constants twice the estimate
   The measured tau of the large bits ran about twice the R times C estimate, because the
   rest of the array's drivers sit in series with the moving group. The MSB ground switch
   went to 4 um and the VREF switches to 1.5 times their first width.

Negative dead time
   The first interlock read the VCM and ground gates straight into the NOR gates and
   overlapped by 3 ps under strict thresholds. Skewed sense inverters on those gates made the
   dead time positive at every corner (20 ps at ff_hot, 79 ps at ss_cold).

No operating point at ss_cold on the driver bench
   After the logic was shrunk, the driver bench's operating point failed at ss_cold. The
   series nodes inside the NOR stacks have no DC path at -40 C but subthreshold leakage. The
   driver bench sets ``rshunt=1e12`` (under 1 pA). The whole-circuit benches start with
   ``uic`` and do not meet it.

VCM gate worst in mid-range
   The switch table shows the VCM gate at its weakest near 0.60 V, not at either end of the
   0.50 to 0.65 V range: the NMOS at L 0.5 um is at 40 kohm.um and the PMOS at L 0.18 um at
   48 kohm.um there. The 0.55 V and 0.60 V columns were added to the table summary.

Comparator
----------

Slope ratio bent by the output
   A slope window of 0.8 to 0.5 of vdd gave a slow-over-fast quotient of 1.38 at ss_cold,
   because the output rising through the hold devices' gate-drain capacitance disturbs the
   slow-mode slope. The window is now 0.9 to 0.7 of vdd, where the quotient lies between
   0.956 and 0.995 at the corners.

Slow mode at the lowest common mode (listed case)
   At 0.45 V common mode, ss_cold and -40 C, slow mode takes 14.9 ns to decide (fast mode
   2.7 ns), because the NMOS input pair is in subthreshold. It still decides well inside the
   71 ns evaluation phase, but it misses the 8 ns figure, so the row
   ``decision_time_low_cm`` keeps the case open. A fix needs more first-stage current or
   another input pair, at a cost in input capacitance.

Input capacitance after a decision (listed case)
   The input pair goes into triode once the first stage has discharged, which lifts the input
   capacitance from 7.3 fF in reset to 10 to 12.8 fF. The DAC moves while the comparator is
   in reset, so the 7.3 fF figure is the one that attenuates the steps.

Whole circuit, continued
------------------------

Slow-mode conversion stopped with "timestep too small"
   In the first whole sign-off run, dc_codes_slow at code 7 (tt) stopped at 2.07 us, on the
   falling edge of clock 8 of the first conversion, with "Timestep too small ... trouble
   with node vref". The print step of a 35th of a clock is 4.1 ns in slow mode, and that is
   also the largest step. With at most 2 ns the same run converts to code 3 (-4 LSB, as in
   fast mode), and so does code 1016 (+4 LSB). A maxord of 2 did not help, and the
   trapezoidal method converted code 7 to 1, so gear stays.

Start-up and late-clock runs are long
   The start-up bench spends 5 us in reset at a 1 ns step and took 444 to 464 s of wall time
   in the first sign-off run, and the late-clock bench runs two whole conversions (385 to
   410 s). Both are over the 3-minute budget of a whole-circuit run, and both are run at
   two or three corners only. In the CI run of commit 42470ab they took up to 628 s and
   521 s; the budget stands open as ``run_time_budget`` in the pending list.

Corner crossings
----------------

The shortest bench of each block was run once outside CI at two crossings of the ranges:
ff, 1.08 V, 125 C with resistors and capacitors at wcs, and ss, 1.32 V, -40 C with both at bcs.
The switch, driver and comparator figures are in their own sections above.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 1.08 V, 125 C, wcs
     - ss, 1.32 V, -40 C, bcs
   * - vcm_level: VCM, R_th, VREF drop
     - 0.4994 V, 9.85 kohm, 1.27 mV
     - 0.4992 V, 7.84 kohm, 1.60 mV
   * - dac_settle: second step to 0.5 LSB
     - 4.53 ns
     - 5.00 ns
   * - hold_droop: fast and slow hold
     - 0.0008 and 0.0034 mV
     - 0.0002 and 0.0008 mV
   * - switch_ron: worst on-resistance
     - 136 ohm
     - 89 ohm
   * - driver_step: second step to 1 mV
     - 4.12 ns
     - 4.72 ns
   * - dc_codes at codes 7 and 1016
     - -3 and +3 LSB
     - -4 and +4 LSB
   * - comparator: slow-mode decision at 1 mV
     - at most 4.50 ns at every supply crossing
     - 4.50 ns, the worst of the supply crossings
