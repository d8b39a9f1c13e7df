# sar_ctrl timing constraints, 28 MHz fast mode

current_design sar_ctrl

set clk_period 35.714
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads at the block's edge
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n slow cmp_p cmp_n}]
# buf_1 input 2.3 fF and buf_4 input 3.7 fF, each with 5 fF of wire
set_load 0.0073 [all_outputs]
set_load 0.0087 [get_ports sample]

# comparator decisions
# The NAND2 latch holds each decision through the comparator's reset at the rising edge, so
# cmp_p and cmp_n move only after clk falls. Both delays count from clk_buf falling in fast mode
# and are filled in by flow/make_sdc.py from this build's runs of flow/cmp_delay.sp. The latest
# settling is taken at ss_cold with 1 mV in, and the earliest move at ff_hot with a full-scale
# 1 V in.
set cmp_delay_min @cmp_delay_min_ns@
set cmp_delay_max @cmp_delay_max_ns@
set_input_delay -clock clk -clock_fall -min $cmp_delay_min [get_ports {cmp_p cmp_n}]
set_input_delay -clock clk -clock_fall -max $cmp_delay_max [get_ports {cmp_p cmp_n}]

# reset
# rst_n only reaches the asynchronous resets of the two synchroniser flops, whose release may
# come at any time, so no path from it is timed. The synchronised reset leaves reset_sync[1] on
# the clock, and its recovery and removal at every other flop are timed like setup and hold.
set_false_path -from [get_ports rst_n]

# mode pin
# slow is quasi-static (taken at clock 0 only) and has no clock relation, so it gets a bound on
# its delay to every register pin and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports slow]
set_false_path -hold -from [get_ports slow]

# controller outputs
# The DAC moves at the rising edge and must settle within its 15 ns in the 17.9 ns high phase,
# so every output is due 2.5 ns after clk rises at the port.
set_output_delay -clock clk -max [expr {$clk_period - 2.5}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
