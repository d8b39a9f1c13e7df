* startup: every capacitor empty at power-up, rst_n low for the shortest reset that the datasheet allows (1 us), then the first valid conversion
.param tclk = {1 / 28e6}
.param slow_level = 0
.param clk_delay = 100p
.param t_reset = {1u + 2.75 * tclk}
.param dc_code = 768

.include circuits/adc_core.sp
.include circuits/sar_ctrl_cosim.sp
.include benches/conversion.inc
.end
