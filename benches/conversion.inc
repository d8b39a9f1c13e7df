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
.csparam t_first_end = {t_reset + 14 * tclk}
.csparam t_cycle_end = {t_reset + 27.25 * tclk}
* the judged conversion from just before its track reset to its output clock, and the first
* conversion's second step
.csparam t_judged = {t_reset + 14.25 * tclk - 1n}
.csparam t_second_step = {t_reset + 4.25 * tclk}

.control
set num_threads=1

* XSPICE drops trtol to 1 whenever A devices are present, which triples the step count
* with no gain at the accuracy we read; put the default back
set xtrtol=7

save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(valid)
save v(vref) v(xadc.vcm) v(xadc.topp) v(xadc.topn)
save i(v.xadc.vdrvref_p) i(v.xadc.vdrvref_n) i(v.xadc.vdrvcm_p) i(v.xadc.vdrvcm_n)
tran $&t_print $&t_stop 0 $&t_step uic

* The first conversion after reset raises no valid, so the first valid edge is the second's.
* Under uic the kit buffer on valid glitches over half the supply in the first picoseconds, so
* both measures start at the first conversion.
meas tran valid_first_peak max v(valid) from=$&t_start to=$&t_first_end
let valid_first = valid_first_peak gt half
meas tran t_valid when v(valid)=$&half rise=1 from=$&t_start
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

* charge the drivers draw from VREF and from VCM over the judged conversion, track reset in
meas tran charge_ref_p integ i(v.xadc.vdrvref_p) from=$&t_judged to=$&t_cycle_end
meas tran charge_ref_n integ i(v.xadc.vdrvref_n) from=$&t_judged to=$&t_cycle_end
meas tran charge_cm_p integ i(v.xadc.vdrvcm_p) from=$&t_judged to=$&t_cycle_end
meas tran charge_cm_n integ i(v.xadc.vdrvcm_n) from=$&t_judged to=$&t_cycle_end
let vref_charge_pc = (charge_ref_p + charge_ref_n) * 1e12
let vcm_charge_pc = (charge_cm_p + charge_cm_n) * 1e12
echo "vref_charge_pc = $&vref_charge_pc"
echo "vcm_charge_pc = $&vcm_charge_pc"

* VCM and the top plates' common mode at each decision of the judged conversion, at the
* comparator's clock edge
foreach bit 9 8 7 6 5 4 3 2 1 0
  let t_at = t_start + (26.75 - $bit) * period
  meas tran vcm_decision find v(xadc.vcm) at=$&t_at
  meas tran topp_decision find v(xadc.topp) at=$&t_at
  meas tran topn_decision find v(xadc.topn) at=$&t_at
  let cm_decision = (topp_decision + topn_decision) / 2
  echo "vcm_at_d$bit = $&vcm_decision"
  echo "cm_at_d$bit = $&cm_decision"
  if $bit = 9
    let cm_d9 = cm_decision
    let cm_worst_mv = 0
  else
    let cm_from_d9_mv = (cm_decision - cm_d9) * 1e3
    echo "cm_from_d9_mv_at_d$bit = $&cm_from_d9_mv"
    if abs(cm_from_d9_mv) gt abs(cm_worst_mv)
      let cm_worst_mv = cm_from_d9_mv
    end
  end
end
* the decision whose common mode lies furthest from D9's, with its sign
echo "cm_from_d9_mv = $&cm_worst_mv"

* VCM's peak over both conversions from the first one's second step
meas tran vcm_peak_v max v(xadc.vcm) from=$&t_second_step to=$&t_cycle_end
echo "vcm_peak_v = $&vcm_peak_v"
echo "vin_diff_v = $&vin_diff"
echo "code_expected = $&code_target"
echo "code = $&code"
echo "valid_first = $&valid_first"
echo "valid_clock = $&valid_clock"
echo "error_lsb = $&error_lsb"
.endc
