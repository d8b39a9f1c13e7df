* dc_codes_late_clock: the same conversion with the controller's clock 0.5 ns later than the bridges
* The first run uses the bridge delay alone, the second adds 0.5 ns for a routed clock tree, and
* the figure is the change of code between them. Both runs read the first conversion after
* reset, whose code dout takes although valid stays low: the race between the comparator's
* reset and the controller's capture is the same at every decision, and the two runs differ in
* nothing else. Each stops once the start-state checks have VCM at the second conversion's start.
.param tclk = {1 / 28e6}
.param slow_level = 0
.param clk_delay = 100p
.param t_reset = {2.25 * tclk}
.param dc_code = 895

.include circuits/adc_core.sp
.include circuits/sar_ctrl_cosim.sp
.include benches/dc_input.inc

.csparam t_stop = {t_reset + 14.3 * tclk}
.csparam t_read = {t_reset + 13.35 * tclk}

.control
set num_threads=1
set xtrtol=7
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xadc.vcm)
tran $&t_print $&t_stop 0 $&t_step uic
let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level find v(dout$bit) at=$&t_read
  let code = code + weight * (level gt half)
  let weight = weight / 2
end
let error_lsb = floor(code - code_target + 0.5)
echo "code = $&code"
echo "error_lsb = $&error_lsb"
.endc

.include benches/charged.inc

.control
set code_on_time = "$&code"
alterparam clk_delay = 600p
reset
* reset keeps only the netlist's .save lines, so the outputs are named again
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran $&t_print $&t_stop 0 $&t_step uic
let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level find v(dout$bit) at=$&t_read
  let code = code + weight * (level gt half)
  let weight = weight / 2
end
let code_shift_lsb = code - $code_on_time
echo "code_late = $&code"
echo "code_shift_lsb = $&code_shift_lsb"
.endc
.end
