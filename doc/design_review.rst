Design review
=============

The plan was read by reviewers who had no part in it, each hunting one kind of fault across
the whole design (ordinary operation, limits and mode changes, budgets). They worked by reading
and arithmetic. Every finding was fixed in the plan before design work began, and no
requirement was eased. The last column names what covers each finding in this project, and
says so where that part is not built yet (its row then stands in ``signoff/pending``).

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
       later than the bridges, row ``late_clock_code_shift`` (no change of code) at every
       corner. The hold-slack row of the routed controller is not built yet.
   * - 2
     - ff, 125 C, input at 0 V, hold: a plain bootstrapped switch sits at Vgs = 0 and leaks
       0.1 to 0.45 uA into 5.4 pF, a droop of 3.4 to 14 LSB in fast mode and four times that
       in slow mode.
     - serious
     - T-switch: two series devices with the midpoint tied to VCM in hold. The droop budget
       is 0.5 LSB in both modes.
     - Bench ``hold_droop`` at ff_hot, rows ``hold_droop_fast`` and ``hold_droop_slow``
       (at most 0.98 mV). The model's droop term and the transistor-level sine at ff_hot
       are not built yet.
   * - 3
     - Codes 4 and 1019: the output clamps at 0 and 1023, so an outward error at the ends
       cannot show, and a 2 % gain error passes the accuracy row there.
     - serious
     - The end inputs are the centres of codes 7 and 1016, 7.5 LSB inside the ends.
     - Rows ``dc_error`` and ``model_agreement`` at codes 7 and 1016. The planted fault that
       adds 1 % of top-plate load is not built yet.
   * - 4
     - P and N halves interleaved in one array: long side-by-side top-plate straps couple
       61 to 123 fF, a gain error of 10 to 19 LSB at codes 129 and 895.
     - serious
     - Each half is its own common-centroid sub-array, mirrored, with a grounded shield
       between. The budget is Cp + 2 Cx at most 27 fF a side.
     - The estimated loads in ``cdac_array`` hold the budget now. The drawn array, its
       extraction row and its analog configuration are not built yet.
   * - 5
     - CI run time: the benches as first planned came to 350 to 400 CPU-minutes.
     - serious
     - A run-time budget, short fault benches, VCM and VREF initialised, the model's
       agreement taken from the dc_codes run itself.
     - Each bench was timed once at tt (see the design notes), and ``.ci/run`` prints its
       wall time and each bench's time. The whole-circuit runs are over their 3-minute
       budget, listed as ``run_time_budget`` in the pending list.
   * - 6
     - The controller runs in Verilator and draws no supply current, so power "on
       transistors" leaves out up to 60 of about 120 uW.
     - moderate
     - The power benches hold the routed controller as kit-cell SPICE, and stay pending
       until they do.
     - ``power_fast`` and ``power_slow`` print the analog part as ``power_analog_uw``. The
       rows stay pending until the routed controller is in the benches.
   * - 7
     - Code 1016 at tt: a model that takes only the array's wiring and VREF = 1.0 V misses
       about 18 fF of switch and comparator load and a 1.7 mV VREF drop.
     - moderate
     - The model takes the whole top-plate load from block runs at the same corner and VREF
       at the pin.
     - Not built yet: the model, ``model_agreement`` and the planted fault that drops the
       comparator's input capacitance from the model.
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
     - Bench ``startup``: every capacitor empty, rst_n low for 5 us, row ``startup_error``
       on the first valid conversion at ss_cold and ff_hot.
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
