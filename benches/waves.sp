* waves: a fast-mode conversion pair at the centre of code 768, top plates and clocks written out
.param tclk = {1 / 28e6}
.param slow_level = 0
.param clk_delay = 100p
.param t_reset = {1.75 * tclk}
.param dc_code = 768

* Every fast conversion returns about 2.7 pC to VCM, which recovers with a time constant of
* 0.2 us against a 0.5 us period, so VCM stands 41 mV above VREF/2 at the start of each
* conversion (vcm_ripple at tt)
.param vcm_start = {vref / 2 + 41m}
.include benches/charged.inc

.control
save v(xadc.topp) v(xadc.topn) v(xadc.vcm) v(vref) v(clk) v(xadc.clkc) v(xadc.sample) v(xadc.cmp_p_a)
.endc

.include circuits/adc_core.sp
.include benches/conversion.inc

.control
wrdata waves.txt v(xadc.topp) v(xadc.topn) v(xadc.vcm) v(vref) v(clk) v(xadc.clkc) v(xadc.sample) v(xadc.cmp_p_a) v(valid)
.endc
.end
