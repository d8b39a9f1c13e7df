* dc_codes: one DC input, two back-to-back fast-mode conversions, the second judged
.param tclk = {1 / 28e6}
.param slow_level = 0
.param clk_delay = 100p
.param t_reset = {1.75 * tclk}

* Every fast conversion returns about 2.7 pC to VCM, which recovers with a time constant of
* 0.2 us against a 0.5 us period, so VCM stands 41 mV above VREF/2 at the start of each
* conversion (vcm_ripple at tt)
.param vcm_start = {vref / 2 + 41m}
.include benches/charged.inc
.include circuits/adc_core.sp
.include benches/conversion.inc
.end
