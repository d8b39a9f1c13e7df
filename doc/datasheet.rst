native_telemetry_adc datasheet
==============================

native_telemetry_adc is a 10-bit differential successive-approximation ADC hard block in IHP
SG13G2 for on-die telemetry. It converts at 2 MS/s from a 28 MHz clock in fast mode, for supply
droop sensors, and at 0.5 MS/s from a 7 MHz clock in slow mode, where its comparator integrates
on a larger capacitance and is quieter, for thermal sensors. Every conversion takes fourteen
clocks. It runs from 1.08 to 1.32 V over -40 to 125 C on sg13_lv devices, cap_cmim and rppd.
Offset and gain are not trimmed.

The input is sampled on the top plates of a capacitor DAC of 512 cap_cmim units a side. The
DAC switches with the spread-second-capacitor sequence: the first decision is free, the second
moves every non-MSB unit of both sides to VCM and the lower side's MSB to VREF, and
merged-capacitor switching resolves the last eight bits.

VCM comes from an rppd divider on VREF tapped at 3/8 VREF. The second step returns about 3 pC to
VCM's 22.5 pF at every conversion and lifts it by some 0.14 V, and the tap below VREF/2 brings
VCM back near VREF/2 by the decisions that follow. Each decision's common mode then stays
within about 18 mV of the first decision's, where the comparator's offset, which moves with its
common mode, is nearly the same.

.. code-block:: text

    vinp ─[bootstrap_switch]─┬─ topp ─────────────┐
                             │ cdac_array (P, N)  │ comparator ── NAND2 latch ──┐
    vinn ─[bootstrap_switch]─┼─ topn ─────────────┘   ▲ clkc, slow_cmp          │ cmp_p, cmp_n
                             │        ▲ 2 x 10 bottom plates                    ▼
                      dac_driver x2 ◄─┴──── msb/up/dn (kit buffers) ──────── sar_ctrl
                             ▲ vref, vcm                                  ▲ clk, rst_n, slow
    vref ─[vcm_divider: rppd divider, VCM and VREF decoupling]            └─► dout[9:0], valid

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - ``vinp``, ``vinn``
     - analog in
     - Differential input, ±1.0 V around a 0.5 V common mode. Each side loads its source with
       5.8 pF while it tracks (three clocks), and with the switch's 7.6 to 7.8 fF in hold.
   * - ``vref``
     - analog in
     - 1.0 V reference. The block draws its VCM divider's current and the DAC's charge from
       it, and holds its own decoupling behind the pin. Drive it from a source of 50 ohm or
       less, for which every figure here holds; from a few hundred ohms the second DAC step
       no longer settles within the specification's 15 ns.
   * - ``clk``
     - in
     - Conversion clock, 28 MHz in fast mode and 7 MHz in slow mode, 50 % duty cycle.
   * - ``rst_n``
     - in
     - Reset, active low. It is asserted asynchronously and released through two flops on
       ``clk``, so the first conversion starts at the third rising edge after ``rst_n`` rises.
       It must be held for at least 1 us after the supply and the reference are up, so that
       the bootstrap capacitors charge.
   * - ``slow``
     - in
     - Mode select, high for slow mode. It is taken at the start of each conversion.
   * - ``dout[9:0]``
     - out
     - Code of the last conversion, offset binary, held for fourteen clocks.
   * - ``valid``
     - out
     - High for one clock when ``dout`` holds a new code.
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V.

Operation
---------

The controller counts fourteen clocks per conversion. The input is tracked in clocks 0 to 2
and sampled at the rising edge that starts clock 3. The comparator decides in the low half of
each of clocks 3 to 12, and the DAC moves at the following rising edge.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Clock
     - Action
   * - 0 to 2
     - Track. MSB bottom plates on ground, every other unit on VREF. ``slow`` is taken.
   * - 3
     - Hold. Decision D9 on the sampled input.
   * - 4
     - Spread-second-capacitor step, decision D8.
   * - 5 to 12
     - Merged-capacitor steps, decisions D7 to D0.
   * - 13
     - ``dout`` and ``valid`` are registered.

``dout`` and ``valid`` change just after the rising edge that starts clock 13 and are read at
the next rising edge, when ``valid`` is high. The code sampled at clock 3 of a conversion
appears ten clocks later. The first conversion after reset raises no ``valid``.

The transfer function is offset binary. With the differential input
:math:`v_{in} = v_{inp} - v_{inn}` and :math:`\mathrm{LSB} = 2\,V_{REF}/1024` (1.953 mV at
1.0 V), code *k* is centred on :math:`(k - 511.5)\,\mathrm{LSB}`. Code 0 covers every input
below -511 LSB and code 1023 every input above +511 LSB.

Electrical characteristics
--------------------------

The figures below come from the CI run of commit 4954f15 on 2026-12-25 (``bash .ci/run`` on a
clean clone, which runs ``signoff run`` on every configuration in ``signoff/``), unless a row
names another run. The last column says what each figure was computed on: the whole circuit on
transistors with every drawn block extracted and the nets between the blocks estimated
("extracted"), a drawn block's own extraction ("extracted" with the
block named), a block on its schematic with estimated junction areas and wire loads
("schematic"), or the model, whose parameters come from block runs at the same corner on the
same netlists ("model"). The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C) and ff_hot (ff, 1.32 V, 125 C). Noise figures from ``.noise`` are estimates, because
ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 12 20

   * - Parameter
     - Mode
     - tt
     - ss_cold
     - ff_hot
     - From
   * - DC error, eight inputs from code 7 to 1016, no trim (LSB)
     - fast
     - -3 to +3
     - -2 to +2
     - -4 to +4
     - extracted
   * - DC error at codes 7 and 1016 (LSB)
     - slow
     - -3, +3
     -
     - -4, +4
     - extracted
   * - Gain error, nominal devices, from codes 7 and 1016 (%)
     - fast
     - +0.59
     - +0.40
     - +0.79
     - extracted
   * - Offset, nominal devices (LSB)
     - fast
     - 0
     - 0
     - 0
     - extracted
   * - Comparator offset sigma over 30 mismatch seeds (mV)
     - fast, slow
     - 4.36, 4.17
     - 4.11, 3.97
     - 4.91, 4.69
     - extracted comparator
   * - Largest DNL, worst of 100 mismatch seeds, each decision's offset at its common mode (LSB)
     - both
     - 0.324
     - 0.366
     - 0.327
     - model
   * - Missing codes, 100 mismatch seeds
     - both
     - 0
     - 0
     - 0
     - model
   * - SNDR at -0.5 dBFS, 747.56 kHz (fast) or 186.89 kHz (slow), worst of 10 mismatch seeds (dB)
     - fast
     - 59.97
     - 60.27
     - 59.41
     - model
   * -
     - slow
     - 60.47
     - 60.59
     - 60.11
     - model
   * - SFDR of the same record (dB)
     - fast, slow
     - 72.7, 73.0
     - 73.0, 72.4
     - 71.2, 71.4
     - model
   * - Comparator noise, input-referred, an estimate (mV rms)
     - fast, slow
     - 0.269, 0.167
     - 0.221, 0.133
     - 0.337, 0.218
     - extracted comparator
   * - Comparator decision at 1 mV, -40 and 125 C, 0.5 V common mode (ns)
     - slow
     - 2.37, 2.74
     - 3.32, 3.46
     - 1.77, 2.23
     - extracted comparator
   * - The same at 0.45 V common mode (ns)
     - slow
     - 3.44, 3.38
     - 5.28, 4.37
     - 2.42, 2.69
     - extracted comparator
   * - Second-step DAC settling to 0.5 LSB (ns)
     - fast
     - 5.91
     - 5.77
     - 5.05
     - extracted array and drivers
   * - Power from vdd and vref, one conversion period at mid-scale (uW)
     - fast
     - 113.8
     -
     -
     - extracted, routed controller
   * - of which the controller, as its routed gates (uW)
     - fast
     - 57.3
     -
     -
     - extracted, routed controller
   * - Power from vdd and vref (uW)
     - slow
     - 50.0
     -
     -
     - extracted, routed controller
   * - of which the controller (uW)
     - slow
     - 14.4
     -
     -
     - extracted, routed controller
   * - Input load while tracking, each side (pF)
     - both
     - 5.81
     -
     -
     - extracted array
   * - Switch on-resistance, 0 to 1.0 V (ohm)
     - both
     - 129
     - 187
     - 122
     - extracted switch
   * - Top-plate load a side in hold, Cp + 2 Cx, straps' estimate in (fF)
     - both
     - 24.1
     - 24.2
     - 24.0
     - extracted
   * - VCM's highest level after the second step (V)
     - fast
     - 0.538
     - 0.539
     - 0.538
     - extracted
   * - Largest common mode of D8 to D0 from D9's, every code (mV)
     - fast
     - +15.8 to +15.9
     - +17.5 to +17.6
     - +13.7 to +13.9
     - extracted
   * -
     - slow
     - -15.2 to -15.0
     - -13.2
     - -17.5
     - extracted
   * - Drivers' VREF and VCM charge over a conversion, track reset in, at code 768 (pC)
     - fast
     - 8.66, -3.73
     -
     -
     - extracted
   * - Reference current, average (uA)
     - fast
     - 40.9
     -
     -
     - extracted
   * - VCM, the divider's tap, and its Thevenin resistance (V, kohm)
     - both
     - 0.3745, 8.91
     - 0.3745, 9.70
     - 0.3745, 8.18
     - extracted divider
   * - Static VREF drop at the pin across 50 ohm (mV)
     - both
     - 1.32
     - 1.21
     - 1.43
     - extracted divider
   * - DAC switching energy, average over all codes (C VREF²)
     - both
     - 298.2
     -
     -
     - model, ideal array (``tests/test_energy.py``)
   * - Area of the drawn capacitor array, switch, comparator, driver row and divider (um)
     - both
     - 379 x 121, 77 x 44, 25 x 27, 156 x 41, 143 x 173
     -
     -
     - layout

The offset of a part is set by its comparator's mismatch: a sigma of 4 to 5 mV in both modes is
about 2 to 2.5 LSB, and it adds to the gain error above, untrimmed. The routed controller has 296
cells (39 registers) on 4,199 um² and meets timing at both of the kit's Liberty corners with a
5 % derate read back from the timing tool (setup slack 0.578 ns at 28 MHz, hold slack
0.126 ns, recovery and removal of its synchronised reset 34.3 and 0.24 ns, no routing
violation).

The top plates' common mode at each decision, less D9's, from the same run's whole-circuit
conversions (mV, at the comparator's clock edge). D9 itself sits at 0.496 to 0.499 V. In fast
mode VCM has not yet come back from the second step's charge when D8 is taken, and in slow mode
it has fallen past VREF/2 toward the tap by D7, so the two modes lean opposite ways.

.. list-table::
   :header-rows: 1

   * - Mode, corner, code
     - D8
     - D7
     - D6
     - D5
     - D4
     - D3
     - D2
     - D1
     - D0
   * - fast, tt, code 512
     - +15.9
     - +2.2
     - -1.3
     - -1.7
     - -1.3
     - -0.9
     - -0.5
     - -0.3
     - -0.2
   * - fast, ss_cold, code 512
     - +17.6
     - +3.8
     - -0.3
     - -1.1
     - -1.0
     - -0.7
     - -0.4
     - -0.3
     - -0.2
   * - fast, ff_hot, code 512
     - +13.9
     - +0.2
     - -2.7
     - -2.5
     - -1.7
     - -1.0
     - -0.6
     - -0.3
     - -0.1
   * - slow, tt, code 512
     - -4.5
     - -15.0
     - -11.1
     - -6.6
     - -3.6
     - -1.9
     - -1.0
     - -0.5
     - -0.3
   * - slow, ss_cold, code 768
     - -3.7
     - -13.2
     - -10.2
     - -6.3
     - -3.5
     - -1.9
     - -1.1
     - -0.6
     - -0.4
   * - slow, ff_hot, code 1016
     - -5.7
     - -17.5
     - -12.7
     - -7.5
     - -4.0
     - -2.1
     - -1.1
     - -0.6
     - -0.4

``rst_n`` may rise at any time. The controller's two-flop synchroniser takes it onto ``clk``,
so a release close to a rising edge delays the first conversion by a clock at most and never
starts it out of step.

The DAC draws 298.2 C·VREF² from the reference in an average conversion, above the 170.2 of
merged-capacitor switching, because the second step moves the lower side's MSB (256 units) to
VREF together with every non-MSB unit of both sides to VCM. The lower top plate then rises by
VREF/4 while its MSB rises by VREF, and that move alone draws 192 C·VREF². Moving the MSB a
step earlier, while every other plate of its side is still on VREF, would cost VREF no net
charge for it, and the same routine gives 170.2 for that order. The spread-second-capacitor
paper (Energy-efficient Spread Second Capacitor Capacitive DAC for SAR ADC, Table 1) quotes
26.4 for its own sequence, which moves the MSB at the first step and only the higher side's
non-MSB units to VCM at the second. Our sequence keeps the two moves of the second step
together, so that both top plates move by VREF/4 toward each other at a fixed common mode.
Over a whole period, the plates' return to VREF at the next track included, VREF gives 554
C·VREF in an average conversion and VCM takes 256 C·VREF back at every second step. The
drivers' feeds are held to the same routine, run on the extracted array with its bottom-plate
wiring, in every whole-circuit run.

Curves
------

.. figure:: figures/dc_error.png

   DC error of the eight inputs at every corner, fast mode.

.. figure:: figures/dnl_worst_seed.png

   DNL of the worst of the 300 mismatch samples at tt, ss_cold and ff_hot, from the model on
   the extracted array, each sample with its own comparator whose offset is taken at each
   decision's common mode, in the worse of the two modes.

.. figure:: figures/model_spectrum.png

   Spectrum of a -0.5 dBFS sine from the model at tt, both modes, for its worst mismatch
   sample.

.. figure:: cdac_array_layout.png

   The drawn capacitor array: two mirrored common-centroid halves, the MSB in two opposite
   quadrants of each, with their dummy rings and a grounded shield between them.

.. figure:: bootstrap_switch_layout.png

   The drawn bootstrapped switch, output on the bottom edge at Ms2.

.. figure:: comparator_layout.png

   The drawn comparator: the input quad at the bottom, the first stage and the latch mirrored
   about the vertical axis, the integration capacitors on either side.

.. figure:: dac_driver_layout.png

   One side's drawn bit drivers: the termination on the left, the MSB on the right, the logic
   below, the switches and the VREF, VCM and vss rails above.

.. figure:: vcm_divider_layout.png

   The drawn VCM divider: eight matched rppd units with end dummies under the VREF and VCM
   decoupling.

.. figure:: core_placement.png

   The drawn blocks as placed around the array (unwired), from which the nets between them
   are estimated.

Simulating adc_core outside signoff
-----------------------------------

``adc_core`` in ``circuits/adc_core.sp`` holds the analog blocks and the kit cells at the logic
boundary. It instantiates the controller as ``sar_ctrl``, which comes from one of two files.

1. Build the controller and the drawn blocks: ``make cosim layout`` writes
   ``build/cosim/sar_ctrl_cosim.so`` and the GDS of the five drawn blocks in ``build/gds``; ``make flow`` writes the routed controller's netlist,
   ``build/flow/sar_ctrl_gates.sp``. ``signoff extract signoff/BLOCK.toml`` writes a drawn
   block's extraction to ``build/extracted/BLOCK.spice``.
2. Load the kit: the ``.lib`` sections of ``cornerMOSlv.lib``, ``cornerRES.lib`` and
   ``cornerCAP.lib`` for the corner, and the kit's ``sg13g2_stdcell.spice``. Put the kit's
   OSDI models in the ``.spiceinit`` (``osdi`` lines for every file in
   ``libs.tech/ngspice/osdi``), with ``set num_threads=1``.
3. Include the extractions of the five drawn blocks (their schematics in ``circuits/`` hold
   no wiring, and ``benches/charged.inc`` names the divider's capacitors as its extraction
   does), then ``circuits/adc_core.sp`` and either
   ``circuits/sar_ctrl_cosim.sp`` (with ``$ROOT`` in its ``d_cosim`` line replaced by the
   checkout's path, and a global ``.param clk_delay = 100p``) or
   ``build/flow/sar_ctrl_gates.sp``.
4. Define ``.param vdd`` and ``.param vref``, drive the pins as ``benches/drive.inc`` does,
   and set the initial conditions of ``benches/charged.inc``, because the kit's capacitor
   holds its charge on an inner node. Run with ``.option method=gear reltol=1e-4`` and
   ``uic``.
