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
   capacitors and the DC problem has no unique solution. We start the transient with
   ``uic``. The whole-circuit decks include ``benches/charged.inc``, which sets VREF and VCM
   on their nets and on the inner node of each decoupling capacitor (see below), and the
   start-up bench covers the case where nothing is charged.

References not charged by their .ic (review finding 18)
   The decks first set only ``v(vref)`` and ``v(xadc.vcm)``. The kit's ``cap_cmim`` holds its
   capacitor behind a 55 mohm resistor, so with ``uic`` every decoupling capacitor started
   empty and pulled its net down at once: in the waves bench VREF was 0.03 V and VCM 0.01 V
   at 2 ps, and VCM was still 0.41 V through the first hold. ``charged.inc`` now sets the
   inner nodes (``v(xadc.xvcm.xcvcm1.1)`` and so on) too, and the reset before the first
   conversion went from 5.75 to 1.75 clocks. In operation VCM does not sit at VREF/2: each
   fast conversion returns about 2.7 pC to it, and with a 0.2 us time constant against a
   0.5 us period it stands about 40 mV higher at the start of each conversion. Started at
   VREF/2, VCM was still 2.42 mV below its steady level when the judged second conversion
   began (``make vcm-ripple``, at tt, six conversions, against the sixth). The start level
   and the check of it at every corner are under "Start state" below.

Controller outputs above bit 31 read wrongly
   ngspice's Verilator shim tests each output bit with ``1 << i`` on a plain int, so in a
   52-bit output vector bits 32 and up would read bits 0 to 19 again. A first try with two
   libraries, each carrying half of the outputs from its own copy of the controller,
   crashed ngspice with a segmentation fault as soon as both were loaded (both export the
   same ``Vlng`` class). The wrapper now has one input vector and two output vectors of 22
   and 30 bits, and the Makefile stops if vlnggen does not keep them in that order.

Whole-circuit run time (review finding 12)
   With 1,181 PSP devices a dc_codes run took 181 CPU-seconds at tt (code 1016, run on
   2026-12-25 beside the new version below, so on the same loaded machine). Nearly all of
   it is device load: a profile of the first 0.5 us (``rusage all``) spent 49.7 of 56.7 s in
   matrix load over 8,784 Newton iterations, and the bit drivers held 832 of the devices.
   Half of the 1,969 time points of that window fall within 1.8 ns after a rising clock
   edge and a quarter after a falling one, so the edges set the step count, not the
   largest step.

Side-wide break window (tried and dropped)
   The first lean driver held every switch of a side off for a fixed window after each
   rising edge, from an rppd and cap_cmim delay, and gated each bit's three gates with it
   (22 devices a bit, 222 a side). The devices fell by a third, but every clock edge now
   opened and reclosed every switch of both sides. Over the same 0.5 us window the run took
   15,478 Newton iterations against 8,784 and 2,918 accepted time points against 1,969, and
   the same 61 s. We went back to drivers in which only the moving bit switches.

Skewed bit drivers
   Each gate of a bit driver now turns its switch off through a strong device and on
   through a weak one, with no interlock. Inputs come from the kit's buf_1 as before. The
   ground gate is one stage behind the VCM gates, and two NMOS followers lift the VCM PMOS
   gate as soon as up or dn rises, so no switch turns on fewer stages after an edge than
   the switch it replaces turns off. A bit driver has 18 devices (44 before), the MSB
   driver 6 (20), and a side 168 (416).

   The first version, with the VREF gate's weak NMOS at L 1 um and no followers, overlapped
   by up to 89 ps on the VCM to VREF move at tt, because the VCM PMOS gate rose one stage
   after the VREF gate began to fall. With the followers the overlap was 30 ps at ss_cold,
   and with the weak NMOS at L 3 um the smallest dead time in ``driver_step`` is 110 ps at
   tt, 51 ps at ss_cold and 102 ps at ff_hot. The bench now counts dead time from the
   opening switch's gate drive falling through 0.3 V to the closing switch's rising
   through it, each gate taken against the device's own source. The earlier count, from
   10 % to 90 % of the gate swing, called a VREF PMOS with its gate at 1.08 V "on", though
   it stays off until its gate is below about 0.6 V. The second step on the driver bench
   settles in 4.58, 5.59 and 3.81 ns at tt, ss_cold and ff_hot (4.43, 5.60 and 3.46 ns
   before).

   With these drivers and the shorter reset (1.75 clocks before the first conversion, the
   code read 27.6 clocks after reset), a dc_codes run at tt made 5,092 time points against
   5,752, and took 100 CPU-seconds alone and 107 with the machine loaded. ``.ci/run`` now
   prints the CPU time of the whole run beside each bench's time. The CI run of commit
   7902860 on a clean clone took 102 CPU-minutes in all (6,145 CPU-s, 158 CPU-minutes before)
   and 908 s of wall time on 8 cores, with the array drawn and extracted, the 300 linearity
   samples and the 90 offset samples in. Its 24 dc_codes runs took 2,645 s together and
   122 s at the longest, eight at a time. The CI run of commit 7a1c0b7, with the same
   figures and the machine otherwise idle, took 89 CPU-minutes and 800 s.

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

Start-up from the shortest reset
   The start-up bench held rst_n low for 5 us, at a 1 ns step, and took up to 628 s of wall
   time. The datasheet allows a reset of 1 us after the supply is up (VCM charges with a
   time constant of about 0.2 us), and the bench now holds it exactly that long, which is
   also the harder case. The first valid conversion comes out 2 LSB high at ff_hot.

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

Droop with the top plate near 0 V (review finding 13)
   With the plate near ground Ms2 sits at Vgs 0 with 0.5 V across it, and it leaked 0.91 mV
   in a fast clock and 3.5 mV in a slow one at ff_hot (``hold_droop`` with the plate at 0 V).
   Sizing cannot fix it, because on-resistance and leakage per um trade almost one for one.
   The gate is now pulled about 0.12 V below ground in hold. Once Mq has let go of q, a
   falling edge two inverters later kicks q, sd and the gate through a 0.18 pF capacitor
   into 1 pF. The droop is now 0.04 and 0.19 mV with the plate at 0 V, and under 0.013 mV at
   0.5 and 1.0 V. At ff_hot the gate drifts back up and crosses 0 V about 1.9 us after the
   opening edge, just after the end of a slow conversion.

Pull-down released too early
   When Mq was weak, or was driven straight from se, it turned off before the gate was down.
   q then rose to 0.2 to 0.4 V, pulled se back through sd, and left the gate near 0.3 V in
   hold, so the switch stayed partly on. Mq is now as strong as Mi2n. Its gate swings down
   to q, and the kick comes two stages later.

Operating point at -40 C
   The q net floats in hold but for leakage. At ss, -40 C, 1.32 V the operating point
   failed, and with some sizes it also failed at ss_cold. The switch benches carry
   ``rshunt=1e12``, which draws under 1 pA. The whole-circuit decks start with ``uic``.

Pull-down cascode over 1.6 V (review finding 14)
   sd fell in 30 ps while the gate was still at 2.2 V, which put 1.67 to 1.70 V across Moffc
   while it conducted. Doubling Moffc to 8 um makes sd follow the gate, and the peak is now
   1.52 V at ff_hot (``switch_stress``). What the boosted gate itself imposes (gate to bulk
   of Ms1, Ms2, Min and Mp2, 2.20 to 2.23 V, and Moffc's drain junction, 2.23 V) is listed
   in the pending list as ``switch_boosted_node``. The crossing ss, 1.32 V, -40 C, where
   Moffc still reached 1.68 to 1.70 V, is the next entry.

Pull-down cascode at the ss, 1.32 V, -40 C crossing (review finding 30)
   While the gate is still boosted, Moffc works as a follower, and sd can rise no higher
   than VDD less its threshold, which body bias takes to about 0.6 V at ss and -40 C. The
   lower pull-down drew sd to about 0.4 V, so Moffc saw 1.68 V while it conducted (1.70 V
   with the passives at wcs). A weaker Mi2n only moved sd towards that ceiling (1.60 V at
   1 um) and slowed the gate's fall, which made the pedestal at 0 V much worse (-17 mV at
   1 um). At L 0.26 um Moffc's threshold is about 90 mV lower at ss_cold, and at 16 um it
   brings the peak to 1.53 V (1.56 V with wcs passives) and to 1.42 V at ff_hot. The longer
   device slowed the gate's fall at low inputs and took the pedestal at 0 V from -6.5 to
   -7.1 mV, so Mi2n and Mq went to 8 um. The pedestal at ff_hot is now -6.00, -4.06 and
   -3.94 mV at 0, 0.5 and 1.0 V, and the larger drain on the gate net takes Ron at ss_cold
   from 178 to 192 ohm. At the same crossing, sd's rise at the start of track coupled into
   se while q was still below ground and put 1.66 V on Mi4n's gate. A 19 fF capacitor on se
   halves that step and brings it to 1.57 V. The stress deck now prints each pull-down
   device's drain-source voltage while it conducts, and rows hold the largest at ff_hot and
   at ss_cold with the supply at 1.32 V, whose passives at wcs read 23 mV above the crossing
   with them at bcs (5 mV below it for the largest pair of all). Figures from ``signoff sim
   signoff/adc.toml switch_stress`` at those corners and from a scratch copy with the
   crossings added as corners, 2026-12-25, on commit 0a352d5. The other crossing (ff,
   1.08 V, 125 C, wcs) gives 1.36 V on Moffc and 1.45 V for the largest pair.

Operating point of the switch benches (listed case)
   In hold the gate net (q, sd, g) floats, and the operating point that starts
   ``hold_droop``, ``switch_ron``, ``switch_load`` and ``top_plate_load`` can leave it
   anywhere from 0.08 to 0.45 V, where in operation it sits at -0.12 to -0.17 V. At 0.41 V
   the bootstrap capacitor charges to about 0.7 V only, so the first judged track is not the
   switch's own, and several candidate sizes read 466 to 609 ohm at 0 V for that reason
   alone. ``.nodeset`` did not hold it in every run. A whole track and hold before the judged
   one would, and until the benches have it the case is listed as
   ``switch_bench_operating_point``. ``switch_stress`` is not affected, because its third
   conversion repeats the first.

Top-plate load of the switch (review finding 15)
   Ms2's drain added 11.0 fF against the switch's 8 fF share. Ms2 went to 10 um (ng 2, with
   the drain in the middle) and Ms1 to 30 um to keep the on-resistance, which gives 6.6 to
   6.7 fF (``switch_load``) and 178 ohm at ss_cold (``switch_ron``).

Injection after the resizing
   The larger Ms1 passed its channel charge to the plate, and the pedestal spread at tt grew
   from 0.3 to 1.0 mV. A 3 kohm rppd in Ms1's gate lets Ms2 close first, which brings the
   spread to 0.18 mV and the pedestal itself from -6.4 to -2.8 mV at tt.

Input dip at the opening edge (listed case)
   At a 1.0 V input the kick lifts Mtop's gate only to about 1.5 V against 2.2 V on Cb, so
   Mtop conducts while the gate falls and the input dips 0.4 V through Min. At ff_hot this
   leaves a pedestal spread of 2.2 mV (1.3 mV before the resizing), listed as
   ``switch_injection_ff_hot``. A larger kick (4.2 um) put 1.64 V on Mp1c's drain, other
   lengths of the gate resistor gave results that jumped with length, a series charging
   device did not help, and moving Mchg onto Ms1's delayed gate put -42.9 mV on the
   pedestal at ss_cold.

Drawn switch
------------

Output capacitance over its first-cut row
   The kit's nmos cell draws Metal1 over every source and drain strip, full length and
   0.35 um apart. In the extraction, Ms2's inner drain strip couples 1.03 fF to its two
   source strips (the midpoint). That is about 0.1 fF per um of width whatever the finger
   count, because every um of width has one drain edge facing a source strip. The first
   drawing read 7.69 to 7.96 fF in ``switch_load`` against the 7.5 fF row. Ms2 now sits on
   the bottom edge and its drain strip itself is the port, in place of a via and a Metal2
   stub, which took the output's capacitance to ground from 0.14 to 0.03 fF. The row then
   reads 7.62, 7.84 and 7.74 fF at tt, ss_cold and ff_hot (``signoff run
   signoff/bootstrap_switch.toml``), against 6.65, 6.75 and 6.61 fF for the schematic
   without wire loads in the same configuration. Most of the spread between corners is
   where the operating point leaves the floating gate net (``switch_bench_operating_point``).
   In a scratch copy of the bench with q and g held near -0.15 V through a resistor each,
   the extraction reads 7.51, 7.57 and 7.47 fF and the schematic 6.49, 6.53 and 6.48 fF, so
   the drawing adds 1.0 fF at every corner. A narrower Ms2 would win some of it back, but it
   trades directly against the on-resistance (187 ohm at ss_cold on the extraction, against
   200). The 27 fF budget was written anew as block shares once every block was drawn (see
   "Top-plate budget in shares"), and the switch keeps its 8 fF share.

Buried layer neck in the cbt well (NBL.a)
   The kit's deck derives an nBuLay under every NWell more than 3 um across (the well
   shrunk by 1.5 um and grown by 0.5 um). A 1 x 1 um ntap1 in the corner of the cbt well
   brought its own nBuLay, which met the derived one at a corner with a neck 0.8 um wide.
   The tie now runs the whole 4 um height of the well, so the two make one shape.

Second top cell in the GDS
   The team's rule script (``layout/rules.py``) refused the first GDS, because KLayout
   stores the PCells' parameters in a second top cell, ``$$$CONTEXT_INFO$$$``. The layout
   script writes the file without that information, and the PCells go in as plain cells.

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

Drawn bit drivers
-----------------

Gaps in pSD between neighbouring PMOS (pSD.b)
   The kit's pmos cell draws its own pSD 0.18 um beyond its active, so two logic PMOS 0.44 um
   apart, and the VCM PMOS 0.5 um from the VREF PMOS, left pSD gaps of 0.08 and 0.14 um, 31
   errors in all. One pSD rectangle now covers the logic's PMOS row along the whole driver,
   and another each cell's switch well.

Vias of one net crowded in the channel (V1.a, V1.b, V2.a)
   In b5 the weak NMOS of the VCM PMOS gate (L 0.18 um) has its drain 0.05 um from the drain
   of the PMOS above it, and in b4 (L 0.5 um) 0.37 um, both on vcm_gate_p, so their two
   Via1s overlapped or stood 0.18 um apart. In b6 the riser to the VCM NMOS gate fell
   0.19 um from the riser that takes the same net down to the gate contact of the weak
   NMOS, and the two Via2s merged. Strips of one net in a column now meet in Metal1 on their track, with a via only
   where there is room for one, and a riser that crowds another of its own net joins it in
   Metal3 on the track.

Gate contacts of the switches below the Metal1 area (M1.d)
   The switches' gate contacts end in a via stack with nothing else on Metal1, and a pad of
   0.29 um square is 0.084 um2 against 0.09. Every gate contact's pad is now 0.31 um.

Fault builds deleted each other's PCell code
   The first whole run of ``signoff/dac_driver.toml`` caught the swapped-input fault but not
   the b7 one, whose build stopped on a missing ``/tmp/bondpad_code_pre.py``. The kit's PCell
   library writes its preprocessed code under fixed names in the temp folder while it loads
   and deletes them after, and the two fault builds ran at once. The layout script now gives
   the library a temp folder of its own while it loads.

Schematic without wire loads overlaps at ss_cold
   With the estimated wire loads taken out of the schematic, ``driver_step`` in
   ``signoff/adc.toml`` on the schematic drivers (``signoff sim`` on the tree of commit
   5f20fce) reads a dead time of -11.5 ps at ss_cold
   (55 ps at tt, 63 ps at ff_hot), where it read 51 ps with them. The weak turn-on paths
   counted on the loads. The extraction carries 5 to 6.7 fF of wiring on each switch gate,
   and the same runs with the driver's layout in the configuration read 98, 78 and 137 ps at
   tt, ss_cold and ff_hot. Every bench that holds the driver must therefore hold its
   extraction, and the schematic stays the LVS reference only.

Comparator
----------

Slope ratio bent by the output
   A slope window of 0.8 to 0.5 of vdd gave a slow-over-fast quotient of 1.38 at ss_cold,
   because the output rising through the hold devices' gate-drain capacitance disturbs the
   slow-mode slope. The window is now 0.9 to 0.7 of vdd, where the quotient lies between
   0.956 and 0.995 at the corners.

Slow mode at the lowest common mode
   At 0.45 V common mode, ss_cold and -40 C, slow mode took 14.9 ns to decide (fast mode
   2.7 ns), because the input pair at L 0.13 um was in subthreshold there. Four attempts,
   each on the comparator bench at that point: a 12 um pair, 8.21 ns; integration
   capacitors of 5.5 x 5.5 um, 10.19 ns; a tail of 8 um, 14.67 ns; the pair at L 0.26 um,
   1.97 ns. The kit's threshold falls with length (the gm/ID table puts gm/ID 15 at 0.53 V
   at L 0.26 um and 0.62 V at L 0.13 um, ss_cold), so the last one mends the case. It cost
   1.4 fF of top-plate load, which took the whole load to 27.86 fF at tt. With the pair
   narrowed to 7 um and the latch and hold devices at L 0.26 um as well, the load is 26.67,
   26.83 and 26.99 fF at tt, ss_cold and ff_hot (``top_plate_load``), the low common mode
   decides in 3.09 ns, and the noise estimate at ff_hot is 0.32 and 0.20 mV in fast and slow
   mode.

Offset with the kit's mismatch (review finding 16)
   The review estimated 5.4 mV of offset sigma from the threshold coefficient alone. The
   comparator as first built read 13.3 mV in fast mode and 12.5 mV in slow mode over 30 seeds
   at tt, and a pair at L 0.26 um with the latch and hold devices at L 0.26 um read 9.37 and
   8.08 mV. We put much of that down to the kit's 2 nm length sigma, which is not scaled by
   area. Every one of those figures came from an offset bench that read 1.55 times too high
   (next entry), and the length term is far smaller than we thought.

Offset bench read 1.55 times too high (review finding 22)
   The offset bench started its inputs at the common mode with ``uic``. Behind its 1 kohm
   the 5.4 pF load settles with a 5.4 ns time constant, and the clock fell 5 ns later, so
   only about 65 % of each bisection step had reached the inputs (6.2 mV of an applied
   10 mV). Each step now starts the inputs and their load at its own levels (``alterparam``
   and ``reset``). Measured so, the comparator of the previous entry reads 5.90, 5.51 and
   6.53 mV in fast mode and 5.22, 5.25 and 5.22 mV in slow mode at tt, ss_cold and ff_hot,
   and with mismatch on one group at a time at tt the pair gives 4.09 mV (6.52 with the old
   bench), the latch 2.64 mV fast and 0.84 mV slow, the hold devices 1.36 mV and the rest
   under 0.3 mV each. The pair's offset is its threshold mismatch, set by the gate area: the
   kit's 2 nm length sigma moves a device at L 0.26 um by only about 0.4 mV.

Offset sigma held to 6 mV (review finding 22)
   The pair's input capacitance in reset follows its width, because its channel is off while
   the DAC moves, so the gate area can grow at a fixed width, and the 27 fF top-plate budget
   did not hold the offset where it was. The pair is now 3.5/1.0 um (3.5 um2, 2.9 mV of
   threshold mismatch between the two), and the latch and hold devices are 2/0.5 um. Group
   by group at tt the pair gives 3.00 mV, the latch 1.06 mV fast and 0.62 mV slow, the hold
   devices 1.22 mV and the rest 0.11 mV or less. Over 30 seeds the sigma is 3.84, 3.77 and
   4.06 mV in fast mode and 3.71, 3.69 and 3.89 mV in slow mode at tt, ss_cold and ff_hot
   (``comparator_offset``, the figures of record are those of the CI run). The comparator
   loads each top plate with 7.65 fF against 8.48 fF, and the whole top-plate load falls by
   about 0.8 fF. The longer pair carries less current, so the first stage falls about 3.5
   times more slowly in fast mode, which does what more integration capacitance would, and
   none was added. The slowest slow-mode decision (ss_cold, -40 C, 0.45 V common mode) takes
   5.2 ns against 3.1 ns. Three tries at tt (slow and fast sigma): the pair alone at
   3.5/1.0 um, 3.95 and 4.19 mV; with the latch and hold at 2/0.5 um, 3.71 and 3.84 mV, the
   design kept; with the hold devices at 3/0.75 um or 4/1.0 um, 3.60 and 3.68 or 3.58 and
   3.62 mV, but a slowest decision of 6.30 or 7.69 ns, not worth 0.2 mV.

Untrimmed DC error budget with the offset
   The accuracy row is judged with nominal devices, where the offset is within 0.05 mV and
   the error is gain error alone. The offset adds the same shift to every code of a part. We
   hold its sigma to 6 mV (3.1 LSB) in both modes, a row of our own over 30 seeds at each
   corner, so that the untrimmed DC error of a part at the end codes stays within about
   4 + 3 x 3.1, some 13 LSB, at three sigma, and within 7 LSB at one sigma. With the sigma
   near 4 mV it is about 10 LSB at three sigma. A user who needs the 5 LSB of the accuracy
   row on every part must remove the offset in the system, for example from one conversion
   of a shorted input.

Input capacitance after a decision (listed case)
   The input pair goes into triode once the first stage has discharged, which lifts the input
   capacitance above its value in reset (7.3 fF for the 7/0.26 um pair, measured before the
   offset work; ``comparator_load`` gives the comparator's whole load a side in reset as
   7.65 fF now). The DAC moves while the comparator is in reset, so the figure in reset is
   the one that attenuates the steps.

Drawn array
-----------

Top plates too close to vss
   The first drawn array (each half 16 x 32 units at a 5 x 6 um pitch, a vss dummy ring, a
   vss shield on the axis) passed DRC and LVS but loaded each top plate with 31.35 fF
   (``array_coupling``), against the array's 12 fF share of the budget. A fit over several
   array sizes gave about 0.75 fF a row, 0.39 fF a column and 0.012 fF a unit, nearly all of
   it the edge: 14.3 fF to the dummy ring and 17.0 fF to the substrate. Each dummy now has
   its own Metal5 plate joined on Metal4 to the edge unit beside it, with its top plate
   shorted to that plate (so LVS drops it), Metal4 legs close every slit between plates, and
   the TopMetal1 strips end over the first and last units' MIMs. That took the load to
   11.55 fF a side at every corner, and the edge units of the MSB and b7 groups gained about
   0.065 fF each, a weight shift of 0.077 LSB at most.

Fringe of free edges goes to the substrate
   Of the 11.55 fF left after the dummy change, about 4.0 fF was the TopMetal2 spine that
   joined the rows (two free edges of 92 um), 0.56 fF the strap, 2 x 2.48 fF the outer long
   edges of the first and last rows and about 2 fF the strip ends. Magic gives the substrate
   the part of an edge's fringe that reaches past its 8 um halo whatever lies below, unless
   the edge faces a shape on its own layer, about 20 aF/um on TopMetal1 and 22 aF/um on
   TopMetal2. A test wire over a Metal5 sheet 20 um wider on every side still had 4.06 fF
   per 100 um to the substrate, so shielding underneath does not help. The spine is now 15
   short TopMetal1 bridges, one in each gap between rows, each joining an MSB unit to a unit
   of b7 (seven times), b6 (four), b5 (two), b4 or b3. The load is 9.79 fF a side at every
   corner, the largest weight error of a group 0.056 LSB (b7, 0.078 before), and the worst
   DNL of 100 seeds at tt 0.244 LSB (0.290 before). The first bridges failed TV2.c, because
   a 1.64 um bridge cannot enclose the strap's 0.9 um TopVia2 by 0.5 um, and a pad around
   the via then failed TM1.b at its notches, so the bridge under the strap is drawn 1.9 um
   wide.

Narrower strips raised the load
   Taking the TopMetal1 strips from 2.52 to 1.64 um raised the load from 16.1 to 21.0 fF, and
   the number of Vmims made no difference. Magic has no coupling rule between TopMetal1 and
   the MIM electrode, so the fringe over uncovered MIM stays on the substrate. The kit's
   2.52 um strip is kept.

Dummy plates merged with the edge units failed M5.f
   Plates wider than 5 um over runs above 10 um need 0.6 um of space, and the merged plates
   had 0.4 um slits. Every dummy has its own 4.6 x 5.6 um plate instead.

Bottom plates heavier than estimated
   The extraction puts 2.18 pF of wiring and coupling on each MSB plate and 1.29 pF on b7,
   mostly between the groups' plates and tracks, against 0.5 fF a unit and 5 fF of route in
   the schematic estimate. The second step settles in 9.63 ns at tt on the extracted array
   (``dac_settle``) against 4.74 ns on the schematic one, inside the 15 ns row.

VREF charged VCM through the bottom plates (review findings 21 and 32)
   The array's groups were spread by an ordered dither, and at one half that dither is a
   checkerboard: every MSB unit had four neighbours of other groups. Plate to plate, with
   the Metal4 legs under the slits, that coupled the MSB plate of a half to the other
   groups' by 1.79 pF (1.02 pF of it to b7) in the extraction. At the second step the lower
   MSB plate rises by VREF while the rest fall by VREF/2, so the coupling carried charge from
   VREF into VCM. The waves bench at tt (code 768) with 0 V sources on the drivers' feeds
   read 13.66 pC from VREF and -5.21 pC from VCM over the judged conversion, with VCM's peak
   at 0.735 V. The same bench on the schematic array read 5.99 pC, -2.51 pC and 0.626 V, so
   the drivers and the controller were not the path. Each half now holds the MSB in two
   opposite quadrants and the other groups in the other two, tiled in 4 x 4 blocks that keep
   every group point-symmetric about the centre. A row's track runs to the nearer of two
   trunk bundles, one on the outer side and one on the axis side, which meet below the
   array, so no track crosses the other quadrant's plates. The MSB's coupling to the other
   groups is 0.10 pF and its whole bottom-plate wiring 0.51 pF (2.19 pF before), and the
   bench reads 8.16 pC and -2.90 pC. These waves runs were made on the working tree of commit
   a676880 with the sense sources in, the first one with the array script of commit ae26a1c. What VCM still takes beyond the schematic's 2.51 pC is
   the units' own extracted top-plate fringe (0.78 fF a unit), which the unit carries
   whichever plate drives it. The axis-side bundle widens the gap at the axis from 8 to 11
   um.

Fringe of the edge strips into the substrate
   With the straps and both drawn blocks in, the top-plate load came to 28 fF against 27 at
   tt. Half of the array's 9.7 fF was the fringe of the first and last rows' strips and of
   every strip's ends, which faced nothing on TopMetal1 within Magic's reach. Each dummy now
   carries a TopMetal1 face over its MIM, on its own top plate and so on the plate of the edge
   unit beside it, 1.64 um from its neighbours (TM1.b). The strips' outer edges and ends then
   face TopMetal1 of their own edge units, which adds about 0.08 fF to each edge unit's weight
   and takes the array's load to 5.89 fF a side. The largest weight error of a group is 0.11
   LSB (b5, whose tiles hold twice their share of the top and bottom rows), the nominal DNL
   0.107 LSB and the worst of 100 seeds 0.322 LSB (``linearity`` at tt).

Rows of MSB units on the dummy ring (tried and dropped)
   Horizontal bands (MSB in the top and bottom four rows of a half) cut the MSB's coupling
   to 0.10 pF too, but put 80 of the 92 edge units in the MSB. An edge unit's top plate
   reaches the dummy plate joined to it, about 0.065 fF more than an inner unit, and the
   nominal DNL went from 0.12 to 0.40 LSB (``linearity`` at tt). In the quadrants each large
   group holds its share of the edge within a few units, and the b7 and b6 tiles were
   placed so that their weight errors stay under 0.08 LSB. The nominal DNL is 0.093 LSB and
   the worst of 100 seeds 0.310 LSB (0.122 and 0.244 on the dithered array, whose seeds
   map to other units).

Charge rows on the whole circuit (review findings 21, 32 and 33)
   Every whole-circuit run integrates the drivers' VREF and VCM feeds from just before the
   judged conversion's track reset to its output clock, and ``benches/model_agreement.py``
   sets that against ``energy.conversion_supplies`` for the run's code. The routine counts
   the track reset (the plates' return to VREF with the top plates back on the input) and
   the bottom-plate wiring read from the extracted netlist, and takes VREF at the pin and
   VCM at each decision from the run. With one VCM level for the whole conversion the VCM
   charge read -15 % at ff_hot, because VCM stands 0.63 V after the second step and relaxes
   to 0.51 V by the last decision, and the plates on VCM follow it. At ff_hot the feed also
   carries about 1.3 uA at the end of a conversion, the off VCM gates' leakage into the
   grounded plates, which the routine does not count: over the eight merged steps it is
   about 0.3 pC of the 2.9 pC.

VCM's peak and the order of the second step's moves
   The spread-second-capacitor step moves the lower MSB and the other plates together, as
   the specification gives it, and returns 256 C VREF to VCM at every conversion, 2.9 pC
   with the units' wiring. On 22.5 pF that lifts VCM to 0.638 to 0.640 V at the three
   corners (``dc_codes``, every code), under the 0.65 V to which the VCM gates are sized. A
   fourth 7.5 pF capacitor took the peak to 0.615 V but lengthened VCM's time constant to
   0.25 us, and then no one start level kept the judged conversion within 1 mV of VCM's
   steady level at both ss_cold and ff_hot, so it was dropped. Moving the lower MSB first,
   while the other plates still sit at VREF, would halve the charge into VCM and save
   192 C VREF squared, but needs the other plates' move held back by a few nanoseconds in
   every bit driver.

Drawn comparator
----------------

Dummies kept by LVS
   The first quad had each row as dummy, A, B, dummy on one active, with the tail strip in
   the middle and each dummy beside a drain (gate on vss, both strips on first_p or
   first_n). LVS drops a dummy only when its gate, source and drain are one net, so it
   reported two extra devices. Each row is now two halves whose drains face each other
   across the axis, so every dummy lies between two tail1 strips and has its gate on tail1
   too. The A and B gates of a row are then 1.98 um apart instead of 1.38 um.

Top-plate load above its share
   The first drawing loaded each top plate with 10.13 fF at tt (``comparator_load`` on the
   extraction) against 7.65 fF on the schematic and the 8.5 fF first aimed at.
   Extractions with parts of the input wiring removed showed where it went. Each 1.75 um
   finger brings about 0.5 fF of its own before any wire (its two poly end caps, the gate
   contact, and the PCell's Metal1 strips beside the gate), the M3 leads from the pins
   added 0.2 fF, and the crossing in the channel 0.3 to 0.4 fF, much of it between inp and
   inn, which counts twice. The channel contacts now sit on narrow poly necks as close to
   the active as Cnt.e allows, each lead runs over its own row-1 gate, which shields it from
   the substrate, and the inputs cross once at a right angle on different layers. That gives
   9.40 and 9.43 fF at tt, 9.30 and 9.33 fF at ss_cold and 9.61 and 9.63 fF at ff_hot.
   The four fingers alone come to about 8.5 fF, so a quad of these PCells cannot meet
   8.5 fF with any wiring. The whole top plate with the array of that time (9.7 fF) and this
   extraction was 26.12, 26.06 and 26.03 fF at tt, ss_cold and ff_hot (``top_plate_load``),
   inside 27 fF, and the comparator's share is 10 fF (see "Top-plate budget in shares").

Tap Metal1 inset depends on the tap's size
   ntap1 and ptap1 centre their contact array, so the Metal1 of a 1.2 x 1.6 um ntap stops
   0.16 um inside its active. A vdd jog drawn to the active edge missed it, which gave an
   M1.b error and an open source on Mfast in LVS. The script now reads each tap's Metal1 box
   from the PCell and joins its wires inside it.

Second top cell in the GDS
   KLayout writes the PCell context into a cell of its own, ``$$$CONTEXT_INFO$$$``, and
   ``layout/rules.py`` refused a file with two top cells. The GDS is now written without
   context information.

Drawn VCM divider
-----------------

Start state named the schematic's capacitors
   ``benches/charged.inc`` set and checked the decoupling capacitors' inner nodes under the
   schematic's instance names (``xadc.xvcm.xcvcm1.1`` and so on). The benches simulate the
   divider's Magic extraction, where the devices are numbered X0 to X13, so none of those nodes
   exists. ngspice only warns of an ``.ic`` on a missing node, and the check's read of the node
   is an error, which voids the run. In the extraction of the drawn block the VCM capacitors
   are X4, X5 and X10 and the VREF capacitor is X13, and ``charged.inc`` now names
   ``xadc.xvcm.x4.1``, ``x5.1``, ``x10.1`` and ``x13.1``. With them the dc_codes run of code
   768 at tt on the extraction (``signoff sim`` on the tree of commit 2df38ca) reads ``start_state_mv`` 0.168 and ``vcm_from_steady_mv``
   -0.760, against 0.171 and -0.743 with the schematic divider. Two extractions of one GDS give the
   same netlist, but the numbers follow the drawing: in scratch builds, raising the resistor
   row by 0.5 um gave X3, X4, X8 and X11, and moving the plane by 2 um gave X2, X3, X8 and X11.
   After any change to the drawing the names in ``build/extracted/vcm_divider.spice`` must be
   compared with ``charged.inc``. A name that went to a resistor voids the run the same way,
   because the kit's ``rppd`` has no inner node ``1``, but a VCM capacitor and the VREF
   capacitor that trade numbers would be charged to each other's level, and the start-state
   check would not see it.

Linearity bench
---------------

Capacitances read with too few digits
   The first deck printed each capacitance with ``echo``, which rounds to six digits and so
   resolves only 10 aF of a 2.7 pF group. Each value is now a vector printed with
   ``print``, with ``numdgt=12`` in a ``.spiceinit`` that the bench writes into its run
   folder. In an AC plot the frequency vector is complex, so the capacitance is divided by
   its real part.

A test array that lost a code
   The lumped test array was given an N b3 group 1.5 units heavy, and was expected to show
   about 0.75 LSB of DNL with every code present. It lost code 512 instead, because that
   half's non-MSB groups then outweigh its MSB by 1.5 units, which pulls the mid-scale
   levels together by about 1.5 LSB. The case is kept, with its answer taken from the
   converter on the same array built by hand. A top-plate parasitic that differs between
   the halves adds no DNL in the model, only ratio errors inside a half do.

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
   The start-up bench spent 5 us in reset at a 1 ns step and took 444 to 464 s of wall time
   in the first sign-off run, and the late-clock bench runs two whole conversions (385 to
   410 s). In the CI run of commit 42470ab they took up to 628 s and 521 s. The start-up
   bench now holds the shortest reset the datasheet allows (above), and the late-clock row
   runs at ss_cold and ff_hot only, where the comparator's reset is fastest and its
   decisions latest.

Late-clock run lost its outputs after reset
   Once ``charged.inc`` carried ``.save`` lines of its own, the late-clock bench's second
   transient stopped with "no such vector as v(dout9)": ngspice's ``reset`` keeps the
   netlist's ``.save`` lines but drops the ``save`` commands of the control block. The deck
   now names its outputs again after ``reset``. Its two runs now also read the first
   conversion after reset and stop at the second's start, which halves the bench: the race
   between the comparator's reset and the controller's capture is the same at every
   decision, and the two runs differ in nothing but the clock delay. The first conversion's
   codes at 895 (897 at ss_cold, 898 at ff_hot) equal the second's in dc_codes.
   The sine deck (``make sine-ff-hot``) lost v(xadc.vcm) the same way, because its own
   ``save`` list did not hold it and the start-state checks read it; a review of the change
   found it on a run of segment 0 at tt, and the deck now saves it.

Start state (review findings 27 and 35)
   Every run that charges the references now judges its own start. ``benches/charged.inc``
   sets VCM's and VREF's capacitors on their inner nodes, with their nets and the supply,
   and prints the largest distance of the capacitors and the supply from their values at
   the first time point (``start_state_mv``, held to 1 mV by a row on every such bench). A capacitor that a drawn block leaves empty pulls its
   net down within 2 ps, and an ``.ic`` on a node that extraction renamed leaves the check
   reading a vector that does not exist, which stops the run. The check took several tries on
   the dc_codes run of code 768 at tt. Judged 5 ps in, VCM stood 4.1 mV high, because under
   ``uic`` the supply rose from 0 V in the first step and lifted VCM and VREF through the
   PMOS switches' junctions, so the supply is now set too. VREF then stood 2.7 mV low at
   5 ps, from the drivers charging the empty bottom plates. Setting the bottom plates as
   well made it worse (8 mV on the plates), because every VCM and VREF PMOS switch is on
   while its gate starts at 0 V. With a 10 ps print step the first point falls 0.02 to 0.1 ps
   in, and there the capacitors' inner nodes were within 0.06 mV of their values while the
   VREF net sat 1.3 mV below its capacitor, the drop of some 25 mA of plate current across
   the kit's 55 mohm. That is no lost charge, so the check leaves the nets out. Leaving them
   unset instead cost the capacitors 11.7 mV as the nets charged from them. The print step changes only the first step of the integrator; the largest step stays a 35th
   of a clock (2 ns in slow mode).

   VCM's start level used to be a figure from one tt run. Each run now also prints how far
   VCM stands from its steady level when the judged conversion starts, from its own
   waveform: over one period VCM relaxes by a factor a and takes the same charge, so with
   v0 and v1 its level at the two conversions' starts, the second starts
   a (v0 - v1) / (1 - a) from steady. a comes from VCM's relaxation during reset and track,
   read at three equally spaced points so that the divider's own level drops out. VCM
   starts 65 mV above VREF/2 in fast mode, near its steady level once the 2.5 clocks before
   the first conversion have passed, and 20 mV above in slow mode, where the period is ten
   time constants. In the CI run of commit 8c797d6 the judged conversion starts -0.08 to
   -0.07 mV from steady at tt, -0.71 to -0.70 mV at ss_cold and +0.60 to +0.65 mV at ff_hot
   in fast mode (time constants of 184, 194 and 161 to 165 ns), and within 0.0002 mV in
   slow mode. The steady level itself moves with the corner, some 9 mV higher at ss_cold and
   13 mV lower at ff_hot than at tt, and one start serves all three within the 1 mV row. A
   ``make vcm-ripple`` run at tt on the working tree of commit 4f7ce2e, six conversions
   against the sixth, put the judged conversion 0.33 mV below steady where that run's own
   estimate said 0.46 mV.

   With the reworked array VCM takes 2.9 pC a conversion in place of about 5 pC, and its
   steady level at a conversion's start fell to some 20 mV above VREF/2. The 65 mV start then
   left the judged conversion 1.0 to 1.5 mV from steady, so the fast start is now 38 mV, in
   the middle of the 21 to 54 mV that serve all three corners (``dc_codes`` at code 768). In
   the CI run of commit ec0fec6 the judged conversion starts +0.06 mV from steady at tt,
   -0.23 mV at ss_cold and +0.61 to +0.70 mV at ff_hot. The drivers' side of the new sense
   sources is set too (review table, D5).

   Slow mode first started 5 mV above VREF/2. At ff_hot the drivers take 5 to 6 mV off VCM
   in the first 2 ns, while their gates settle, so almost nothing was left to relax, the
   time constant read 2.7 to 3.0 us, and the estimate came out 10.5 to 12.5 mV (the CI run of
   commit 9aaab5d, the only failure of that run). A slow conversion at ff_hot does start
   11 mV below where the first one did, at codes 7 and 1016 alike, which we have not traced
   further, but a slow period is long enough that it starts there every time. With a 30 mV
   start the time constant read 169 ns and the estimate 0.0001 mV. 30 mV left the power
   window's first conversion 4.98 mV from steady at tt, at the edge of its 5 mV row, so the
   slow start is now 20 mV.

Common mode at the decisions after the second step (review findings 37, 39, 46 and 47)
   The second step moves half of each array onto VCM, so the top plates' common mode at D8
   stands half of VCM's distance from VREF/2 away from D9's, at D7 a quarter and at D6 an
   eighth. The comparator's offset moves with its common mode (about 23 uV per mV for the
   worst of 100 seeds), and without redundancy D8's offset less D9's is a DNL step at codes
   256 and 768. With the divider's tap at VREF/2, VCM stood 0.63 V at D8 in fast mode and the
   common mode about 60 mV high.

   The second step returns Q = 256 C VREF to VCM at every conversion, whatever the code,
   with the lower side's MSB and the other plates moved together as the specification gives
   them (2.9 pC with the units' wiring; the whole circuit shows a kick of about 0.14 V on the
   22.5 pF decoupling). In steady operation VCM at a time t after the second step stands

      dV(t) = (Q / C) exp(-t / tau) / (1 - exp(-T / tau))

   above the divider's tap, with tau = R_th C (about 0.2 us) and T the conversion period
   (0.5 us fast, 2 us slow). D8 comes about 19 ns after the step in fast mode and 72 ns in
   slow mode, so dV at D8 is about 0.15 V fast and 0.11 V slow. Neither the second step's
   differential move nor the merged steps' depends on VCM, so the tap can sit below VREF/2
   to cancel most of it. Decoupling alone would have needed 114 to 196 pF, and a Thevenin
   resistance low enough about 1.2 kohm, 0.2 mA and a 10 mV drop of VREF against its 2 mV
   row.

   A first attempt put the tap at 0.4 VREF (five equal units): at tt, code 768 (``signoff sim``
   on the tree of commit 3ebc93f, drivers and divider not yet drawn), VCM stood
   0.550 V at D8 and the common mode 25.2 mV above D9's in fast mode. The tap is now at
   3/8 VREF, eight equal rppd units of 4.75 kohm, five above and three below, so that the
   fast D8 and the slow D7 sit about equally far on either side. R_th stays 8.9 kohm
   (``vcm_level`` at tt: VCM 0.3745 V, 8.91 kohm), the divider draws 26 uA in place of 28 uA
   and VREF drops 1.32 mV in place of 1.35 mV across its 50 ohm source, so the tap costs
   nothing in power or in the reference. ``dc_codes`` at code 7 (``signoff sim`` on the tree of
   commit 8311327, drivers and divider not yet drawn) put the largest common-mode
   step at D8, +15.0 mV at tt, +16.5 mV at ss_cold and +13.4 mV at ff_hot in fast mode, and
   ``dc_codes_slow`` at ss_cold, code 768 (the same tree), put it at D7, -13.4 mV (D8 -4.2 mV,
   D6 -10.3 mV).
   VCM now runs from 0.374 to about 0.54 V, so the drivers' VCM gates are judged at 0.35 and
   0.65 V: ``driver_step`` at ss_cold settles in 6.25, 5.99, 4.63 and 5.59 ns at 0.35, 0.40,
   0.50 and 0.65 V, and at ff_hot in 4.07 and 3.81 ns at 0.35 and 0.65 V (schematic
   drivers). VCM's fast start in ``charged.inc`` moved to 48 mV above the tap, which put the
   judged conversion -0.71 and +0.71 mV from steady at ss_cold and ff_hot (code 7).

   With the drivers and the divider drawn, the CI runs of commits 015defd to 4954f15 put the
   largest step at D8 in fast mode, +15.8 to +15.9 mV at tt, +17.5 to +17.6 mV at ss_cold and
   +13.7 to +13.9 mV at ff_hot over the eight codes, and at D7 in slow mode, -15.0 to -15.2 mV at tt,
   -13.2 mV at ss_cold (code 768) and -17.5 mV at ff_hot. The model's D8 common mode came
   within -1.7 to +0.1 mV of the transistors'.


Charge rows with the drivers drawn
   Once the drivers were drawn and the lines from their outputs to the array estimated in
   ``adc_core`` from the placement, the drivers' VCM charge read +9.68 % against the routine at
   tt, code 768, close to its 10 % row, because the routine counted only the array's own
   bottom-plate wiring. It now also counts the drawn drivers' output wiring to their vss, vdd
   and vref rails and the top level's estimated lines (``blocks.outer_wiring``): 4 to 31 fF a
   line. Wiring to the drivers' own VCM rail stays out, since its charge goes round inside the
   driver without crossing the sense source. The +9.68 % came from ``signoff sim`` on the tree
   of commit b744f5e, and that run's folder, with the agreement script run on it again, read
   +6.12 % with it
   (VREF +2.85 % from +5.31 %). The drivers' junctions are still not counted.

VCM's steady level with the drivers drawn
   With the drawn drivers (``signoff sim`` on the tree of commit b744f5e), one 48 mV start put
   the judged conversion -0.27 mV from steady at tt, -1.35 mV at ss_cold and +1.27 mV at
   ff_hot (``dc_codes`` at code 768 at tt and code 7 at the others), so VCM's steady level at a
   conversion's start spread by some 19 mV over the corners, against about 9 mV with the
   schematic drivers. The time constant that the check reads from reset and track also rose,
   from 180 to 213 ns to 230 to 284 ns, which we have not traced further. The fast start now
   falls 80 mV per volt of supply, which sets the project's corners apart: -0.10 mV at ss_cold
   and +0.78 mV at ff_hot (code 1016, on the tree of commit 290455a), and +0.96 and -0.06 mV at
   the two crossings, where the supply stands for the other corner.


Model
-----

The model (``model/adc.py``) is the bit-true converter with the whole top-plate load, VREF at
the pin, the droop of every clock in hold, the comparator's offset and noise, kT/C and the
settling residual. ``benches/model.py`` reruns the project's own bench decks on the netlists of
its corner (``model/blocks.py``) and takes every parameter from them, and
``benches/model_agreement.py`` does the same after each dc_codes run, with VREF and VCM averaged
over that run's judged conversion.

The whole circuit's operating point is not the hold state
   The first cut of the agreement measured the top-plate load inside the dc_codes deck, with
   an AC current into each top plate ahead of the transient. The operating point of the
   whole circuit needed source stepping, and the top plates answered with large real parts
   and unequal magnitudes (8.46 pF a side where 5.43 pF is expected), because the switches'
   floating nodes settle anywhere without ``uic``. The load now comes from the
   ``top_plate_load`` deck, run after the transient on the same corner's netlists.

A start-up file of our own hid the kit's models
   The block runs first wrote a ``.spiceinit`` into their folder, as the linearity bench
   had. ngspice then skipped the start-up file that signoff points ``SPICE_USERINIT_DIR`` at,
   which loads the kit's OSDI models, and every MOS deck stopped on "Unknown model type
   psp103va". The folders now hold no start-up file, and the array deck sets its twelve
   digits itself.

Parts of the load against the whole
   The model sums the load from the array's own capacitances, the switch's output in hold
   and the comparator's inputs in reset. The row ``model_load_closure`` holds that sum to the
   load of the assembled top plate within 1 fF. It is -0.000, -0.187 and -0.234 fF at tt,
   ss_cold and ff_hot (``signoff sim signoff/adc.toml model``, on the extracted array). The
   switch is measured with its input through 1 kohm and VCM through 10 kohm, and the whole
   with both on ideal sources, which leaves the 0.2 fF at the extremes.

Switching energy above merged-capacitor switching (review finding 31)
   The energy routine gives 1363.3 and 170.2 C·VREF² for conventional and merged-capacitor
   switching, and 298.2 C·VREF² for our sequence on the ideal array. The second step costs
   192 of it, because the lower side's MSB (256 units) goes from ground to VREF while its
   top plate rises by VREF/4. The spread-second-capacitor paper gives 26.4 for its own
   scheme (Table 1), and the difference is the order of the moves. The paper moves the lower
   MSB at the first step, while every other plate of that side is still on VREF, so VREF
   delivers no net charge for it, and at the second step moves only the higher side's
   non-MSB plates to VCM. Our sequence moves the lower MSB together with both sides' non-MSB
   plates at the second step, which keeps the top plates' common mode fixed. With the lower
   MSB moved a step earlier and everything else as ours, the routine gives 170.2, the same
   as merged-capacitor switching: the 192 becomes 0, and the MSB then draws 64 as the
   non-MSB plates take its top plate down by VREF/4 (``tests/test_energy.py``).

Error terms without a test (review finding 25)
   A flipped sign of the settling term, a flipped sign of the coupling in the load sum or a
   doubled droop per clock left every test passing, because the model's terms were only
   exercised through the sign-off figures. ``tests/test_model_terms.py`` now gives each term
   a known answer (settling share per move and from the driver bench, droop per clock and
   its accumulation, offset, noise rms, kT/C, VREF at the pin, the load sum and its closure
   in both orders). Three planted slips, one for each of those three cases, must fail it,
   and ``signoff run`` applies each to a copy (faults ``model_settling_sign``,
   ``model_coupling_sign`` and ``model_droop_doubled``).

A planted array slip that the generator refused
   The first slip planted in the array generator swapped the unit counts of b5 and b4. The
   layout script then stopped on its own check that the TopMetal1 bridges sit on the groups
   planned for them, which is a crash and not a catch. The counts of b2 and b1 are swapped
   instead, which draws cleanly. The layout rule of the Makefile did not depend on the
   generator, so the GDS was not redrawn after the patch; it now does.

Sine at ff_hot on transistors
-----------------------------

``make sine-ff-hot`` converts a -0.5 dBFS sine of 64 points in 23 cycles (718.75 kHz) on the
whole circuit at ff_hot, in eight runs of eight conversions that each start from reset with
the sine's phase carried on. The run of commit 547acab (2026-12-25) gave these codes, in
order:

.. code-block:: text

   499 896  37 730 710  42 909 477 159 995 252 358 966  89 594 830
    25 810 619  76 956 383 231 997 177 451 923  50 686 752  32 879
   524 127 986 293 313 981 114 546 864  28 771 665  57 934 429 193
   998 213 404 947  67 640 792  26 846 572 100 973 337 271 991 144

Its spectrum gives SNDR 60.95 dB, SFDR 66.37 dB and ENOB 9.83, with the largest spur in bin 1
(``build/plots/sine_ff_hot.png``). Sample n + 32 lies half a cycle of 23 after sample n, so a
converter that is odd about mid-scale leaves every even bin empty, and the record resolves
only the odd ones. The figure is close to the model's 59.95 dB at ff_hot (fast mode, worst
mismatch sample), so the droop of finding 2 does not show at this resolution. Nothing failed.

Controller
----------

Reset release was not synchronised (review finding 29)
   ``rst_n`` went straight into the flops' reset pins, so a release within their recovery
   time of a rising edge could start the step counter inconsistently for one conversion. Two
   flops now take the release onto ``clk`` (asynchronous assertion, synchronous release), and
   the synchronised reset clears every other flop. The flow times its recovery and removal,
   and the cocotb bench clocks the synchroniser through after each reset. Two more clocks in
   every whole-circuit run would have cost about 5.5 CPU-minutes of CI (finding 36), so the
   benches now hold ``rst_n`` low for only a quarter clock and start the clock a quarter clock
   after it. The first conversion then starts 2.5 clocks into the run against 2 before.

Whole-circuit runs that stopped on a signal
   Two dc_codes runs and a sine run ended with ngspice's exit code -11 while
   ``build/cosim/sar_ctrl_cosim.so`` was being rebuilt under them. A run loads the library
   once, so a rebuild in the middle of it is a crash and never a figure. Each run was made
   again once the library stood.

Power benches with the gates are long (review finding 36)
   The routed controller is about 2,500 PSP devices with its wire loads, twice the analog
   part. ``power_fast`` with it took 738 CPU-s at tt over the two conversions of the
   conversion benches, against the plan's 8 minutes, and the two power benches took 29 of the
   136 CPU-minutes of CI. They now run one period only: VCM starts near its steady level, so
   the first conversion after reset stands for any later one, and the window runs from the
   falling edge in clock 0 of that conversion to the same edge of the next. The plates are
   already in their track state at the first clock 0, so the window takes the track reset of
   the second conversion instead, which settles within its high phase like every DAC move.
   With the window from clock 1 to clock 1 (the CI run of commit 347bcd1) the figures were
   124.7 and 54.2 uW, and with this one 124.3 and 54.2 uW (commit f9a5161), against 122.6
   and 53.3 uW over the two whole conversions of the old benches with the old comparator.
   The runs took 549 and 594 s of CI's run time in the run of commit f9a5161 and 559 and
   606 s in that of commit 8c797d6, against the 8 and 10 minutes aimed at. The fast one
   stays well over and the slow one at the edge, because the synchroniser's reset and one
   period are 17 clocks of the gate-level controller at every time point. KLU as the solver
   stopped with "timestep too small" in the first femtoseconds of the run. OpenSTA puts about
   three quarters of the controller's power in its registers' clock pins, so clock gating
   in the RTL is where a saving would come from.

CI run time (review finding 36)
   The synchroniser adds half a clock to every whole-circuit run (the reset is now a
   quarter clock, with the clock's first edge a quarter clock after it), and the fixed
   offset bench takes longer per step. The first whole CI run of these repairs (commit
   347bcd1, on a machine otherwise idle) took 134 CPU-minutes against the 125 allowed. The
   cuts since then change no figure of a row: the power runs above; the offset bisection
   over +-24 mV in eight steps (0.19 mV, with a check that stops a run whose offset reaches
   the edge); the planted load fault on a bench of its own with only the load's block runs;
   the planted count slip on the nominal array's DNL (three runs where the dnl row takes
   three hundred); the planted driver slip on ``driver_settle``, which it fails at tt and
   ss_cold (21.0 ns at ss_cold), where ``dac_settle`` reran the extracted array; the planted
   strap fault on code 1016 alone; the conversion benches' code read a tenth of a clock
   after ``dout`` takes it; the comparator bench on its second evaluation, which gave the
   same decision times to 0.1 ps as the third at all twelve points; and the late-clock
   runs on the first conversion. The run of commit f9a5161 took 129 CPU-minutes and that of commit 8c797d6
   7,538 CPU-s, which ``.ci/run`` prints as 125 CPU-minutes: the 125 allowed are met at the
   edge and the 115 aimed at are not. Two runs of one commit have differed by up to 13 %, and
   the run of commit 87a39dc, with the same figures, took 7,696 CPU-s (128 CPU-minutes),
   over the 125. What is left is structural: the power runs (19
   CPU-minutes), the whole-circuit runs at about 2 CPU-minutes each, and the offset bench's
   1,440 transients.

   With the array reworked and the switch and the comparator drawn, the CI run of commit
   ec0fec6 took 7,410 CPU-s (123 CPU-minutes) and 22 minutes of wall time, inside the 145
   allowed at this stage. The lighter bottom plates shortened the whole-circuit runs about as
   much as the extracted blocks lengthened them (``dc_codes`` 102 s a run on average, the
   longest 113 s), and the power runs took 509 and 558 s. The run of commit 0a74a8a gave
   every figure the same in 6,647 CPU-s (110 CPU-minutes), which shows again how much the
   total moves from run to run.

   With the bit drivers and the divider drawn, the offset at each decision's common mode in
   the model and a comparator in every DNL sample, the CI run of commit 015defd took 9,108
   CPU-s (151 CPU-minutes) and 27 minutes of wall time, inside the 185 allowed at this stage.
   The 300 DNL samples took 1,229 s (4.1 s each against about 1.2 s before, the comparator's
   two bisections in both modes most of it), the whole-circuit runs 4,402 s (``dc_codes`` 105 s
   a run on average) and the power runs 530 and 587 s. The run of commit 6957d67, with the
   start-state rows of the slow run at ss_cold added, gave the same figures in 9,549 CPU-s
   (159 CPU-minutes) and 28 minutes. That of commit 4954f15, whose model and DNL benches count
   the drivers' output wiring and the estimated lines in the second step's charge as the
   agreement bench already did, took 9,931 CPU-s (165 CPU-minutes) and 28 minutes. The worst
   DNL sample (ss_cold, sample 75, a comparator whose threshold moves 1.94 mV over the 60 mV
   step) went from 0.336 to 0.366 LSB with its D8 common mode now 14.7 mV above D9's, and the
   other DNL figures moved by under 0.001 LSB.

Model's driver run lost the drivers' gate nets
   The first CI run with the drivers drawn (commit 428d867) failed the SNDR rows alone: the
   model reruns ``driver_step`` on the netlists of its corner through its own ngspice, and
   the deck probed the drivers' gate nets by their schematic names
   (``xdut.xbit7.ref_gate``), which the extraction flattens to ``xdut.xbit7_ref_gate``.
   signoff maps such names in the decks it runs itself, so the bench's own rows passed. The
   deck now probes the names that the drawn driver labels in its top cell.

Corner crossings
----------------

The shortest bench of each block, and dc_codes at codes 7 and 1016, were run once outside CI at
two crossings of the ranges: ff, 1.08 V, 125 C with resistors and capacitors at wcs, and ss,
1.32 V, -40 C with both at bcs (``signoff sim`` on a scratch copy of ``signoff/adc.toml`` with
the two corners added, 2026-12-25, on the drawn and extracted array; the comparator rows and
the top-plate load were rerun on the comparator of that time). Every figure below met its row but
the switch stress at ss, 1.32 V, -40 C, which was then listed as ``switch_stress_crossing``.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 1.08 V, 125 C, wcs
     - ss, 1.32 V, -40 C, bcs
   * - dc_codes at codes 7 and 1016
     - -3 and +3 LSB
     - -4 and +4 LSB
   * - dac_settle: second step to 0.5 LSB
     - 8.54 ns
     - 10.96 ns
   * - driver_step: second step to 1 mV, least dead time
     - 4.44 ns, 141 ps
     - 4.80 ns, 77 ps
   * - hold_droop: worst of the three plate levels, fast and slow clock
     - 0.040 and 0.168 mV
     - 0.0001 and 0.0001 mV
   * - switch_ron: worst on-resistance
     - 160 ohm
     - 104 ohm
   * - switch_load and top_plate_load
     - 6.62 fF, 26.87 fF
     - 6.75 fF, 26.79 fF
   * - switch_stress: largest pair outside the boosted node
     - 1.594 V
     - 1.677 V (Moffc while it conducts)
   * - comparator: slowest decision at 1 mV, 0.45 and 0.5 V, -40 and 125 C
     - 1.05 ns
     - 3.04 ns
   * - comparator_noise: fast and slow mode
     - 0.302 and 0.206 mV
     - 0.212 and 0.117 mV
   * - vcm_level: VCM, R_th, VREF drop
     - 0.4994 V, 9.85 kohm, 1.27 mV
     - 0.4992 V, 7.84 kohm, 1.60 mV

After the repairs of the comparator and the switch, the benches of both blocks and dc_codes at
codes 7 and 1016 were run again at the two crossings (``signoff sim`` on a scratch copy of
``signoff/adc.toml`` with the two corners added, 2026-12-25, commit 8c797d6). Every figure meets
its row, and the switch stress now does too.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 1.08 V, 125 C, wcs
     - ss, 1.32 V, -40 C, bcs
   * - dc_codes at codes 7 and 1016 (model minus transistors)
     - -3 and +3 LSB (0 and 0)
     - -3 and +3 LSB (+1 and -1)
   * - comparator: slowest decision at 1 mV, 0.45 and 0.5 V, -40 and 125 C
     - 2.78 ns
     - 5.27 ns
   * - comparator_noise: fast and slow mode
     - 0.366 and 0.227 mV
     - 0.225 and 0.129 mV
   * - top_plate_load
     - 24.56 fF
     - 24.25 fF
   * - hold_droop: worst of the three plate levels, fast and slow clock
     - 0.034 and 0.146 mV
     - 0.0002 and 0.0002 mV
   * - switch_ron and switch_load
     - 168 ohm, 6.82 fF
     - 111 ohm, 6.77 fF
   * - switch_stress: largest pair outside the boosted node, and the pull-down while on
     - 1.454 V, 1.360 V (commit 0a352d5)
     - 1.572 V, 1.532 V (commit 0a352d5)

With the array reworked and the switch and the comparator drawn and extracted, the same
benches were run at the two crossings (``signoff sim`` on a scratch copy of
``signoff/adc.toml`` with the two corners added, 2026-12-25, commit 1af64a7). Every figure
meets its row.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 1.08 V, 125 C, wcs
     - ss, 1.32 V, -40 C, bcs
   * - dc_codes at codes 7 and 1016 (model minus transistors)
     - -2 and +2 LSB (-1 and +1)
     - -3 and +3 LSB (0 and 0)
   * - dc_codes: VCM's peak, VREF and VCM charge against the routine
     - 0.639 V, +4.4 %, -5.6 %
     - 0.638 V, +4.0 %, +7.2 %
   * - dac_settle: second step to 0.5 LSB
     - 5.39 ns
     - 6.21 ns
   * - comparator: slowest decision at 1 mV, 0.45 and 0.5 V, -40 and 125 C
     - 2.78 ns
     - 5.41 ns
   * - comparator_noise: fast and slow mode
     - 0.350 and 0.225 mV
     - 0.209 and 0.127 mV
   * - comparator_load, switch_load and top_plate_load
     - 9.68, 7.56 and 24.38 fF
     - 9.29, 7.73 and 23.96 fF
   * - hold_droop: worst of the three plate levels, fast and slow clock
     - 0.033 and 0.143 mV
     - 0.0003 and 0.0005 mV
   * - switch_ron
     - 165 ohm
     - 109 ohm
   * - switch_stress: largest pair outside the boosted node, and the pull-down while on
     - 1.525 V, 1.333 V
     - 1.546 V, 1.507 V

With the bit drivers and the divider drawn and extracted, the divider's tap at 3/8 VREF and
every block in every bench as its extraction, the drivers' and the divider's shortest benches
and dc_codes at codes 7 and 1016 were run at the two crossings (``signoff sim`` on a scratch
copy of ``signoff/adc.toml`` with the two corners added, 2026-12-25, on the tree of commit
290455a). Every figure meets its row. The fast VCM start follows the supply (see "VCM's steady
level with the drivers drawn"), so at these crossings it is set for the other corner's
supply, and the judged conversion still starts within 1 mV of steady.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 1.08 V, 125 C, wcs
     - ss, 1.32 V, -40 C, bcs
   * - dc_codes at codes 7 and 1016 (model minus transistors)
     - -2 and +2 LSB (-1 and +1)
     - -3 and +3 LSB (0 and 0)
   * - dc_codes: VCM's peak, VREF and VCM charge against the routine
     - 0.541 V, +4.2 %, -2.0 %
     - 0.536 V, +3.6 %, +6.8 %
   * - dc_codes: largest decision common mode from D9's, model's D8 less the transistors'
     - +17.1 mV, +0.5 mV
     - +13.8 mV, -1.7 mV
   * - dc_codes: judged conversion's VCM from steady
     - +0.96 mV
     - -0.06 mV
   * - driver_step: second step to 1 mV, VCM at 0.35 and 0.65 V, least dead time
     - 5.35 and 5.19 ns, 123 ps
     - 6.39 and 5.94 ns, 89 ps
   * - vcm_level: VCM, R_th, VREF drop
     - 0.3746 V, 9.97 kohm, 1.18 mV
     - 0.3745 V, 7.96 kohm, 1.47 mV

R_th at the ff, 1.08 V, 125 C crossing with the resistors at wcs is 9.97 kohm, 0.3 % inside its
10 kohm row. The divider runs from VREF alone, so the supply does not enter, and the figure is
the wcs resistors at 125 C.

Offset at each decision's common mode
-------------------------------------

The comparator's offset moves with its input common mode, and the top plates' common mode is
not the same at every decision. D9 sees the sampled input's 0.5 V. From the second step on, half
of each array sits on VCM, so the plates carry half of VCM's distance from VREF/2 at D8, a
quarter at D7 and an eighth at D6, and VCM itself is still relaxing from the charge that the
second step returned to it. Without redundancy, the difference between D8's offset and D9's is a
DNL step at codes 256 and 768.

The model gives the converter a VCM that moves from decision to decision
(``converter.Array.vcm_decisions``), and the comparator adds its offset at the common mode of
the plates it sees. We move VCM in the converter rather than compute the common mode beside it,
because the converter's charge equations then give the share of each array on VCM, the
attenuation by the top-plate load and whatever differential part a mismatched array makes of a
VCM move, with no second formula to keep in step with the first. In steady operation VCM a time
t after the second step stands

.. code-block:: text

   VCM(t) = tap + (Q / C) exp(-t / tau) / (1 - exp(-T / tau)),   tau = R_th C

above the divider's tap, with T the conversion period. The step comes at the rising edge of
clock 4, one clock after the switches open, so D8 is taken half a clock after it and D9 13.5
clocks after the last conversion's step (``adc.vcm_at_decisions``). Q is the switching-energy
routine's charge into VCM over the second step on the measured array, with its bottom-plate
wiring and the rest of the top-plate load (``energy.second_step_return``). On an ideal array it
is 384 C VREF less 256 C times the level that the plates go to, so Q and the level after the step
are found together in a few rounds. The tap, R_th and C come from a ``vcm_level`` run, which now
also prints the decoupling (``vcm_cap_pf``, from VCM's admittance at 1 MHz).

``benches/comparator_cm_offset.sp`` measures, on one comparator, the offset at VREF/2 and its
change over a 60 mV step of the common mode, in both modes, and the model applies the change
linearly. The bench gives the input at which the decision flips, and the comparator adds the
negative of that to its input. ``benches/model.py`` runs it on each of its ten seeds, and
``benches/linearity.py`` on its own sample: the run's header carries sample N's mismatch for
every cell, so array sample N is paired with comparator seed N, which gives 100 comparators a
corner. ``benches/model_agreement.py`` runs it on the nominal comparator of each dc_codes run.

At tt the model and the transistors (dc_codes at code 768, tap at 3/8 VREF, drivers and divider not yet drawn) put the top plates'
common mode here, in volts:

.. list-table::
   :header-rows: 1

   * - Decision
     - D9
     - D8
     - D7
     - D6
     - D5
     - D4
     - D0
   * - Transistors, fast mode
     - 0.4979
     - 0.5129
     - 0.4996
     - 0.4963
     - 0.4960
     - 0.4964
     - 0.4976
   * - Model, fast mode
     - 0.5000
     - 0.5104
     - 0.4992
     - 0.4970
     - 0.4975
     - 0.4983
     - 0.4998
   * - Model, slow mode
     - 0.5000
     - 0.4893
     - 0.4813
     - 0.4874
     - 0.4929
     - 0.4963
     - 0.4997

The transistors' D9 sits 2.1 mV low, which is the switch's pedestal and not in the model. VCM
jumps from 0.390 to 0.530 V between D9 and D8 on the transistors and from 0.388 to 0.520 V in
the model, whose 3.24 pC is short of the drivers' charge by about the 7 % that the ``vcm_charge``
row shows. The row ``cm_d8_model`` holds the model's D8 common mode to the transistors' within
10 mV, and it reads -2.6 mV at code 768. With the tap at 3/8 VREF, a slow period of ten time
constants lets VCM relax to the tap before D9, so slow mode's D7 sits 19 mV low.

The largest change over the 60 mV step among the model's ten seeds is -1.18 mV in fast mode and
-0.46 mV in slow mode, some 20 uV per mV as in the whole-circuit seeds. At 10 mV of common mode
that is 0.2 mV, or 0.1 LSB at codes 256 and 768 for that seed alone. The worst DNL of the ten
seeds is 0.2827 LSB with the term and 0.2828 LSB without in fast mode, and 0.2832 and 0.2830 LSB
in slow mode, and the worst SNDR is 59.97 and 60.47 dB either way (``model`` at tt). The
DNL bench prints its figure with the term, the worse of the two modes (``dnl_max_lsb``), and
beside it ``dnl_without_term_lsb``.

A fresh start for every bisection step was too slow for every sample
   ``comparator_offset`` takes each step as a 25 ns transient from ``uic`` with 5 ns of reset,
   16 steps of 0.19 mV in about 7 CPU-s. The term needs both offsets to about 12 uV, so four
   searches of that kind would have cost some 25 CPU-s a sample. In the new bench each step
   starts from the operating point with the clock high, which is the end of a long reset, and
   ``alter`` moves the inputs, where ``alterparam`` and ``reset`` reparsed the netlist at about
   0.13 CPU-s a step. Without ``.nodeset`` on the first-stage outputs and the clocks the
   operating point took about 170 Newton iterations, and with it 24. A step ends once an
   output passes 0.8 vdd. Fast mode is searched over +-12 mV (+-24 mV where the result lies at
   the edge), slow mode over +-3 mV about the fast result, and each shifted common mode over
   +-1.5 mV about its own mode's result, all to 11.7 uV in 36 steps. The bench takes 2.7 CPU-s
   on the extracted comparator at tt. A shorter reset from ``uic`` was tried first, but after
   1.5 ns of reset from 0 V seed 1's slow-mode offset read 1.8 mV high.

Resolution against the integrator
   Against runs at reltol 1e-6 with steps of 20 ps at most, the bench at the project's reltol
   of 1e-4 gave the change over the step within 35 uV on seeds 1 and 2 at tt, and a largest
   step of 100 ps in place of 1 ns moved the fast-mode change by up to 60 uV. The integrator,
   not the 11.7 uV step, sets the accuracy, about 1 uV per mV of common mode, which is 20 uV or
   0.01 LSB at the 20 mV that a decision meets. The trapezoidal method gave a slow-mode change
   of 1.13 mV on seed 1 against 0.18 mV, and stays out.

The comparator's mismatch followed the cells before it
   With the input capacitors and the kit cells placed ahead of the comparator, as in
   ``comparator_offset``, plain capacitors in place of the two ``cap_cmim`` moved seed 1's
   fast-mode offset from 1.61 to 2.46 mV, and three kit cells fewer moved it to 6.94 mV,
   because the kit draws every device's mismatch in netlist order. The comparator now comes
   first, so its mismatch depends on the seed alone and a seed is the same comparator in the
   model's runs and the DNL bench's. ``comparator_offset``, which the offset-sigma rows read,
   still places them ahead, so its seed N is another comparator. Each bench's statistics
   stand on their own seeds.

The slow pin's kit buffer stays
   With the slow pin on an ideal source, seed 1's fast-mode offset moved by 0.19 mV and its
   change over the step by 0.35 mV, so the pin's own impedance matters while the comparator
   decides. The NAND latch behind the output inverters changed no figure of that seed and is
   left out.

A comparator without mismatch cannot decide on no input
   The schematic comparator at its nominal corner gave no decision at 0 V, where the first
   search began. The first search is now centred a quarter step off zero.

Sign of the offset in the model
   ``benches/model.py`` passed the bench's offset to the model with its sign unchanged, where
   the comparator decides 1 above its threshold and the model adds the offset to its input.
   With one offset for every decision that moved no DNL or SNDR figure, but it turns the sign
   of the common-mode term, so ``adc.offset_terms`` now takes the threshold and its change and
   returns the model's terms. ``tests/test_cm_offset_term.py`` gives the term a known answer:
   an ideal array whose threshold rises 1.2 mV over the 60 mV step, with VCM 40 mV high at D8
   alone, moves the transitions at codes 256 and 768 up by 0.4 mV and puts -0.2048 LSB of DNL
   on both codes. The planted fault ``cm_offset_term_sign`` turns the sign and fails it.

Cost
   A DNL sample took 1.15 CPU-s before the term and takes 4.3 CPU-s with it (``linearity`` at
   tt, five runs, 2026-12-25, on this machine with other work running): 2.7 CPU-s for the
   comparator, 0.3 CPU-s for the divider and the rest for the two modes' transition levels.
   Each mode's levels with and without the term come from the same comparisons, and the array
   no longer carries cross couplings of zero, which halved the converter's sums. Over 300
   samples that adds about 16 CPU-minutes. The model's run at tt took 124 CPU-s before and
   90 CPU-s with the new bench in place of ``comparator_offset``, although it now also makes
   each record and DNL without the term. Each dc_codes run adds about 3 CPU-s for its
   agreement.
