* power over one whole conversion period, the routed controller's share apart
* The period runs from the falling edge in clock 0 of the first conversion after reset to the
* same edge of the second, so it holds every step of a conversion and the plates' return to
* track at the second's clock 0, which settles within that high phase as every DAC move does.
* VCM starts near its steady level (charged.inc), so this period stands for any later one.
.include benches/dc_input.inc

.csparam t_window = {t_reset + 0.75 * tclk}
.csparam t_window_end = {t_reset + 14.75 * tclk}
.csparam t_stop = {t_reset + 14.8 * tclk}

.control
set num_threads=1
set xtrtol=7
save i(vdd) i(vrefsrc) i(v.xadc.vctrl) v(vref) v(xadc.vcm) v(xadc.topp) v(xadc.topn)
tran $&t_print $&t_stop 0 $&t_step uic

meas tran supply_current avg i(vdd) from=$&t_window to=$&t_window_end
meas tran reference_current avg i(vrefsrc) from=$&t_window to=$&t_window_end
meas tran controller_current avg i(v.xadc.vctrl) from=$&t_window to=$&t_window_end
let power_uw = -(supply_current * vdd_level + reference_current * vref_level) * 1e6
let power_controller_uw = controller_current * vdd_level * 1e6
let power_analog_uw = power_uw - power_controller_uw
echo "power_controller_uw = $&power_controller_uw"
echo "power_analog_uw = $&power_analog_uw"
echo "power_uw = $&power_uw"

* VCM and the top plates' common mode at each decision of the conversion in the window
foreach bit 9 8 7 6 5 4 3 2 1 0
  let t_at = t_start + (12.75 - $bit) * period
  meas tran vcm_decision find v(xadc.vcm) at=$&t_at
  meas tran topp_decision find v(xadc.topp) at=$&t_at
  meas tran topn_decision find v(xadc.topn) at=$&t_at
  let cm_decision = (topp_decision + topn_decision) / 2
  echo "vcm_at_d$bit = $&vcm_decision"
  echo "cm_at_d$bit = $&cm_decision"
end
.endc
