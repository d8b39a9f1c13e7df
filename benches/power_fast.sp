* power_fast: supply and reference power over one whole fast-mode conversion period at mid-scale
.param tclk = {1 / 28e6}
.param slow_level = 0
.param t_reset = {2.25 * tclk}
.param dc_code = 512

.include circuits/adc_core.sp
.include build/flow/sar_ctrl_gates.sp
.include benches/power.inc
.include benches/charged.inc
.end
