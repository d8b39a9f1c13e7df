* power_fast: supply and reference power over one whole fast-mode conversion period at mid-scale
.param tclk = {1 / 28e6}
.param slow_level = 0
.param clk_delay = 100p
.param t_reset = {1.75 * tclk}
.param dc_code = 512

.include benches/charged.inc
.include circuits/adc_core.sp
.include circuits/sar_ctrl_cosim.sp
.include benches/conversion.inc

* the controller runs in d_cosim and draws nothing, so this is the analog part alone
.control
meas tran supply_current avg i(vdd) from=$&t_cycle to=$&t_cycle_end
meas tran reference_current avg i(vrefsrc) from=$&t_cycle to=$&t_cycle_end
let power_analog_uw = -(supply_current * vdd_level + reference_current * vref_level) * 1e6
echo "power_analog_uw = $&power_analog_uw"
.endc
.end
