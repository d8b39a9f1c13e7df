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
   capacitors and the rest to about 600 PSP transistors.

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
