* power_slow: supply and reference power over one whole slow-mode conversion period at mid-scale
.param tclk = {1 / 7e6}
.param slow_level = {vdd}
.param t_reset = {2.25 * tclk}
.param dc_code = 512

.include circuits/adc_core.sp
.include build/flow/sar_ctrl_gates.sp
.include benches/power.inc
.include benches/charged.inc
.end
