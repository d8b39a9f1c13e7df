* power_fast: supply and reference power over one whole fast-mode conversion at mid-scale
.param tclk = {1 / 28e6}
.param slow_level = 0
.param clk_delay = 100p
.param t_reset = {5.75 * tclk}
.param dc_code = 512

.ic v(vref)={vref} v(xadc.vcm)={vref / 2}
.include circuits/adc_core.sp
.include benches/conversion.inc

* the controller runs in d_cosim and draws nothing, so this is the analog part alone
.control
meas tran supply_current avg i(vdd) from=$&t_second to=$&t_second_end
meas tran reference_current avg i(vrefsrc) from=$&t_second to=$&t_second_end
let power_analog_uw = -(supply_current * vdd_level + reference_current * vref_level) * 1e6
echo "power_analog_uw = $&power_analog_uw"
.endc
.end
