* dc_codes_slow: one DC input, two back-to-back slow-mode conversions, the second judged
.param tclk = {1 / 7e6}
.param slow_level = {vdd}
.param clk_delay = 100p
.param t_reset = {2.25 * tclk}

.include circuits/adc_core.sp
.include circuits/sar_ctrl_cosim.sp
.include benches/conversion.inc
.include benches/charged.inc
.end
