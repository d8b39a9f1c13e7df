* vcm_ripple: VCM at the start of each of six back-to-back fast-mode conversions at the centre of code 768
.param tclk = {1 / 28e6}
.param slow_level = 0
.param clk_delay = 100p
.param t_reset = {2.25 * tclk}
.param dc_code = 768

.include circuits/adc_core.sp
.include circuits/sar_ctrl_cosim.sp
.include benches/conversion.inc
.include benches/charged.inc

* The conversion testbench stops after the second conversion. This run goes on to the sixth and
* compares VCM 1 ns before each conversion's first edge with the sixth's, where the ripple is
* steady.
.control
save v(xadc.vcm)
let t_end = t_start + 84.5 * period
tran $&t_print $&t_end 0 $&t_step uic
let t_at = t_start + (0.25 + 5 * 14) * period - 1n
meas tran reference find v(xadc.vcm) at=$&t_at
foreach conversion 0 1 2 3 4 5
  let t_at = t_start + (0.25 + $conversion * 14) * period - 1n
  meas tran level find v(xadc.vcm) at=$&t_at
  let difference_mv = (level - reference) * 1e3
  echo "vcm_from_steady_mv_$conversion = $&difference_mv"
end
.endc
.end
