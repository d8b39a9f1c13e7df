* power over one whole conversion period, the routed controller's share apart
.include benches/conversion.inc

.control
meas tran supply_current avg i(vdd) from=$&t_cycle to=$&t_cycle_end
meas tran reference_current avg i(vrefsrc) from=$&t_cycle to=$&t_cycle_end
meas tran controller_current avg i(v.xadc.vctrl) from=$&t_cycle to=$&t_cycle_end
let power_uw = -(supply_current * vdd_level + reference_current * vref_level) * 1e6
let power_controller_uw = controller_current * vdd_level * 1e6
let power_analog_uw = power_uw - power_controller_uw
echo "power_controller_uw = $&power_controller_uw"
echo "power_analog_uw = $&power_analog_uw"
echo "power_uw = $&power_uw"
.endc
