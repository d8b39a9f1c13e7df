* the IP as the datasheet's bench conditions drive it, all but its inputs
* the including deck sets tclk, slow_level and t_reset

* supplies and reference
Vdd vdd 0 {vdd}
Vrefsrc vref_src 0 {vref}
Rref vref_src vref 50

* clock, reset and mode through 100 ohm with 200 ps edges
* rst_n rises two clocks before t_reset, a quarter clock before the clock's first rising edge.
* The controller's synchroniser lets go at the second edge, so the first conversion starts
* at the edge a quarter clock after t_reset.
Vclk clk_src 0 pulse(0 {vdd} {t_reset - 1.75 * tclk} 200p 200p {tclk / 2 - 200p} {tclk})
Rclk clk_src clk 100
Vrst rst_src 0 pulse(0 {vdd} {t_reset - 2 * tclk} 200p 200p 1 2)
Rrst rst_src rst_n 100
Vslow slow_src 0 pulse(0 {slow_level} 0 200p 200p 1 2)
Rslow slow_src slow 100

* time steps of the transients: the largest, and a 10 ps print step, which puts the first point
* 0.1 ps in for the start-state check of charged.inc
.csparam t_step = {min(tclk / 35, 2n)}
.csparam t_print = 10p

* the IP
Xadc vinp vinn vref clk rst_n slow dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdd 0 adc_core

* output loads
Xld9 ld9 dout9 vdd 0 sg13g2_buf_1
Xld8 ld8 dout8 vdd 0 sg13g2_buf_1
Xld7 ld7 dout7 vdd 0 sg13g2_buf_1
Xld6 ld6 dout6 vdd 0 sg13g2_buf_1
Xld5 ld5 dout5 vdd 0 sg13g2_buf_1
Xld4 ld4 dout4 vdd 0 sg13g2_buf_1
Xld3 ld3 dout3 vdd 0 sg13g2_buf_1
Xld2 ld2 dout2 vdd 0 sg13g2_buf_1
Xld1 ld1 dout1 vdd 0 sg13g2_buf_1
Xld0 ld0 dout0 vdd 0 sg13g2_buf_1
Xldv ldv valid vdd 0 sg13g2_buf_1

