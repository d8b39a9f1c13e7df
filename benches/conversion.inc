* two back-to-back conversions of a DC input, the second read
* the including deck sets clk_delay where it holds the controller in d_cosim, and includes
* charged.inc after this file where the references start charged

.include benches/dc_input.inc

* read the second conversion's code a tenth of a clock after dout takes it
.param t_stop = {t_reset + 27.4 * tclk}
.csparam t_stop = {t_stop}
.csparam t_read = {t_reset + 27.35 * tclk}
* one whole period of the sequence, from the first conversion's output clock to the second's
.csparam t_cycle = {t_reset + 13.25 * tclk}
.csparam t_cycle_end = {t_reset + 27.25 * tclk}

.control
set num_threads=1

* XSPICE drops trtol to 1 whenever A devices are present, which triples the step count
* with no gain at the accuracy we read; put the default back
set xtrtol=7

save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(valid)
save v(vref) v(xadc.vcm)
tran $&t_print $&t_stop 0 $&t_step uic

* the first conversion after reset raises no valid, so the first valid edge is the second's
meas tran t_valid when v(valid)=$&half rise=1
let valid_clock = floor((t_valid - t_start) / period)

let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level find v(dout$bit) at=$&t_read
  let code = code + weight * (level gt half)
  let weight = weight / 2
end
let code = floor(code + 0.5)
let error_lsb = floor(code - code_target + 0.5)

* reference and common mode at the pins over the judged conversion, for the model
meas tran vref_pin_v avg v(vref) from=$&t_cycle to=$&t_cycle_end
meas tran vcm_v avg v(xadc.vcm) from=$&t_cycle to=$&t_cycle_end
echo "vref_pin_v = $&vref_pin_v"
echo "vcm_v = $&vcm_v"
echo "vin_diff_v = $&vin_diff"
echo "code_expected = $&code_target"
echo "code = $&code"
echo "valid_clock = $&valid_clock"
echo "error_lsb = $&error_lsb"
.endc
