* sar_ctrl in d_cosim: the RTL through Verilator, behind bridges at VDD/2

.subckt sar_ctrl clk rst_n slow cmp_p cmp_n sample clkc_en slow_cmp p_msb p_up8 p_up7 p_up6
+ p_up5 p_up4 p_up3 p_up2 p_up1 p_up0 p_dn8 p_dn7 p_dn6 p_dn5 p_dn4 p_dn3
+ p_dn2 p_dn1 p_dn0 n_msb n_up8 n_up7 n_up6 n_up5 n_up4 n_up3 n_up2 n_up1
+ n_up0 n_dn8 n_dn7 n_dn6 n_dn5 n_dn4 n_dn3 n_dn2 n_dn1 n_dn0 dout9 dout8
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
+ vdd vss

* The clock bridge takes its delay from the including deck's clk_delay, so that a bench
* can hold the controller's clock back against the rest of the circuit.
Aclk [clk] [clk_d] bridge_clk
Ain [rst_n slow cmp_p cmp_n] [rst_n_d slow_d cmp_p_d cmp_n_d] bridge_in
Alogic [clk_d rst_n_d slow_d cmp_p_d cmp_n_d] [sample_d clkc_en_d slow_cmp_d p_msb_d p_up8_d p_up7_d p_up6_d p_up5_d p_up4_d p_up3_d p_up2_d p_up1_d p_up0_d p_dn8_d p_dn7_d p_dn6_d p_dn5_d p_dn4_d p_dn3_d p_dn2_d p_dn1_d p_dn0_d n_msb_d n_up8_d n_up7_d n_up6_d n_up5_d n_up4_d n_up3_d n_up2_d n_up1_d n_up0_d n_dn8_d n_dn7_d n_dn6_d n_dn5_d n_dn4_d n_dn3_d n_dn2_d n_dn1_d n_dn0_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d] sar_logic
Aout [sample_d clkc_en_d slow_cmp_d p_msb_d p_up8_d p_up7_d p_up6_d p_up5_d p_up4_d p_up3_d p_up2_d p_up1_d p_up0_d p_dn8_d p_dn7_d p_dn6_d p_dn5_d p_dn4_d p_dn3_d p_dn2_d p_dn1_d p_dn0_d n_msb_d n_up8_d n_up7_d n_up6_d n_up5_d n_up4_d n_up3_d n_up2_d n_up1_d n_up0_d n_dn8_d n_dn7_d n_dn6_d n_dn5_d n_dn4_d n_dn3_d n_dn2_d n_dn1_d n_dn0_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d] [sample clkc_en slow_cmp p_msb p_up8 p_up7 p_up6 p_up5 p_up4 p_up3 p_up2 p_up1 p_up0 p_dn8 p_dn7 p_dn6 p_dn5 p_dn4 p_dn3 p_dn2 p_dn1 p_dn0 n_msb n_up8 n_up7 n_up6 n_up5 n_up4 n_up3 n_up2 n_up1 n_up0 n_dn8 n_dn7 n_dn6 n_dn5 n_dn4 n_dn3 n_dn2 n_dn1 n_dn0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] bridge_out

* explicit 100 ps edges, thresholds at VDD/2
.model bridge_clk adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={clk_delay} fall_delay={clk_delay}
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=100p

.ends sar_ctrl
