* dc_codes: one DC input, two back-to-back fast-mode conversions, the second judged
.param tclk = {1 / 28e6}
.param slow_level = 0
.param clk_delay = 100p
.param t_reset = {5.75 * tclk}

* start with the references at their DC levels: the top plates float in hold, so the
* operating point has no solution, and the reset time settles the rest
.ic v(vref)={vref} v(xadc.vcm)={vref / 2}
.include circuits/adc_core.sp
.include benches/conversion.inc
.end
