* dc_codes_late_clock: the same conversion with the controller's clock 0.5 ns later than the bridges
* The first run uses the bridge delay alone, the second adds 0.5 ns for a routed clock tree, and
* the figure is the change of code between them.
.param tclk = {1 / 28e6}
.param slow_level = 0
.param clk_delay = 100p
.param t_reset = {2.25 * tclk}
.param dc_code = 895

.include circuits/adc_core.sp
.include circuits/sar_ctrl_cosim.sp
.include benches/conversion.inc
.include benches/charged.inc

.control
set code_on_time = "$&code"
alterparam clk_delay = 600p
reset
* reset keeps only the netlist's .save lines, so the outputs are named again
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(valid)
tran 10p $&t_stop 0 $&t_step uic
meas tran t_valid when v(valid)=$&half rise=1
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
