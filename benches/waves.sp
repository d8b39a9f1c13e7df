* waves: a fast-mode conversion pair at the centre of code 768, top plates and clocks written out
.param tclk = {1 / 28e6}
.param slow_level = 0
.param clk_delay = 100p
.param t_reset = {2.25 * tclk}
.param dc_code = 768


.control
save v(xadc.topp) v(xadc.topn) v(xadc.vcm) v(vref) v(clk) v(xadc.clkc) v(xadc.sample) v(xadc.cmp_p_a)
save i(v.xadc.vdrvref_p) i(v.xadc.vdrvref_n) i(v.xadc.vdrvcm_p) i(v.xadc.vdrvcm_n)
.endc

.include circuits/adc_core.sp
.include circuits/sar_ctrl_cosim.sp
.include benches/conversion.inc
.include benches/charged.inc

.control
wrdata waves.txt v(xadc.topp) v(xadc.topn) v(xadc.vcm) v(vref) v(clk) v(xadc.clkc) v(xadc.sample) v(xadc.cmp_p_a) v(valid) i(v.xadc.vdrvref_p) i(v.xadc.vdrvref_n) i(v.xadc.vdrvcm_p) i(v.xadc.vdrvcm_n)
.endc
.end
