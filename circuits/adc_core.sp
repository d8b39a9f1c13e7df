* adc_core: analog blocks, kit cells at the logic boundary and the controller

.subckt adc_core vinp vinn vref clk rst_n slow dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdd vss

* input switches, track while sample is high
Xswp vinp topp sample vcm vdd vss bootstrap_switch
Xswn vinn topn sample vcm vdd vss bootstrap_switch

* top-plate straps from the array's edge to the switch and the comparator
Xstrapp topp vss top_strap
Xstrapn topn vss top_strap

* capacitor DAC
Xarray topp topn p_bmsb p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 p_bterm n_bmsb n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 n_bterm vss cdac_array

* bottom-plate drivers, one a side
Xdrvp p_msb_a p_up8_a p_up7_a p_up6_a p_up5_a p_up4_a p_up3_a p_up2_a p_up1_a p_up0_a p_dn8_a p_dn7_a p_dn6_a p_dn5_a p_dn4_a p_dn3_a p_dn2_a p_dn1_a p_dn0_a p_bmsb p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 p_bterm vref_p vcm_p vdd vss dac_driver
Xdrvn n_msb_a n_up8_a n_up7_a n_up6_a n_up5_a n_up4_a n_up3_a n_up2_a n_up1_a n_up0_a n_dn8_a n_dn7_a n_dn6_a n_dn5_a n_dn4_a n_dn3_a n_dn2_a n_dn1_a n_dn0_a n_bmsb n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 n_bterm vref_n vcm_n vdd vss dac_driver
* the drivers' reference and common-mode feeds, through 0 V sources that the benches read
Vdrvref_p vref vref_p 0
Vdrvref_n vref vref_n 0
Vdrvcm_p vcm vcm_p 0
Vdrvcm_n vcm vcm_n 0

* reference divider and decoupling
Xvcm vref vcm vss vcm_divider

* comparator, clocked while clk is low in decision clocks
Xcmp topp topn clkc slow_cmp_a outp outn vdd vss comparator
Xclkin clk_buf clk vdd vss sg13g2_buf_2
Xclkgate clkc_raw clk_buf clkc_en_a vdd vss sg13g2_nor2b_1
* clkc carries about 12 fF of comparator gates and 15 fF of wire. Delay table Wn 1u, Wp 2u:
* 55 ps and a 76 ps rise into 20 fF at tt; buf_4's output stage is about three such inverters
Xclkdrv clkc clkc_raw vdd vss sg13g2_buf_4

* decision latch: holds each decision through the comparator's reset
* inv_1 keeps the comparator's output load near 3 fF (delay table: 30 ps into 5 fF at tt)
Xinvp outp_n outp vdd vss sg13g2_inv_1
Xinvn outn_n outn vdd vss sg13g2_inv_1
Xlatchp cmp_p_a outp_n cmp_n_a vdd vss sg13g2_nand2_1
Xlatchn cmp_n_a outn_n cmp_p_a vdd vss sg13g2_nand2_1
Xbufcp cmp_p_b cmp_p_a vdd vss sg13g2_buf_1
Xbufcn cmp_n_b cmp_n_a vdd vss sg13g2_buf_1

* inputs of the logic
Xbufrst rst_n_b rst_n vdd vss sg13g2_buf_1
Xbufslow slow_b slow vdd vss sg13g2_buf_1

* controller, in d_cosim or as its routed gates, whichever the bench includes
Xlogic clk_buf rst_n_b slow_b cmp_p_b cmp_n_b sample_x clkc_en_x slow_cmp_x p_msb_x p_up8_x p_up7_x p_up6_x p_up5_x
+ p_up4_x p_up3_x p_up2_x p_up1_x p_up0_x p_dn8_x p_dn7_x p_dn6_x p_dn5_x p_dn4_x p_dn3_x p_dn2_x
+ p_dn1_x p_dn0_x n_msb_x n_up8_x n_up7_x n_up6_x n_up5_x n_up4_x n_up3_x n_up2_x n_up1_x n_up0_x
+ n_dn8_x n_dn7_x n_dn6_x n_dn5_x n_dn4_x n_dn3_x n_dn2_x n_dn1_x n_dn0_x dout9_x dout8_x dout7_x
+ dout6_x dout5_x dout4_x dout3_x dout2_x dout1_x dout0_x valid_x
+ vdd_ctrl vss sar_ctrl
* the controller's own supply, through a 0 V source that the power benches read
Vctrl vdd vdd_ctrl 0

* outputs of the logic, each through a kit buffer
* buf_1 drives one driver input (under 5 fF, 30 ps in the delay table); sample drives both
* switches and 20 fF of wire, so it takes a buf_4
Xbufsample sample sample_x vdd vss sg13g2_buf_4
Xbufclkc_en clkc_en_a clkc_en_x vdd vss sg13g2_buf_1
Xbufslow_cmp slow_cmp_a slow_cmp_x vdd vss sg13g2_buf_1
Xbufp_msb p_msb_a p_msb_x vdd vss sg13g2_buf_1
Xbufp_up8 p_up8_a p_up8_x vdd vss sg13g2_buf_1
Xbufp_up7 p_up7_a p_up7_x vdd vss sg13g2_buf_1
Xbufp_up6 p_up6_a p_up6_x vdd vss sg13g2_buf_1
Xbufp_up5 p_up5_a p_up5_x vdd vss sg13g2_buf_1
Xbufp_up4 p_up4_a p_up4_x vdd vss sg13g2_buf_1
Xbufp_up3 p_up3_a p_up3_x vdd vss sg13g2_buf_1
Xbufp_up2 p_up2_a p_up2_x vdd vss sg13g2_buf_1
Xbufp_up1 p_up1_a p_up1_x vdd vss sg13g2_buf_1
Xbufp_up0 p_up0_a p_up0_x vdd vss sg13g2_buf_1
Xbufp_dn8 p_dn8_a p_dn8_x vdd vss sg13g2_buf_1
Xbufp_dn7 p_dn7_a p_dn7_x vdd vss sg13g2_buf_1
Xbufp_dn6 p_dn6_a p_dn6_x vdd vss sg13g2_buf_1
Xbufp_dn5 p_dn5_a p_dn5_x vdd vss sg13g2_buf_1
Xbufp_dn4 p_dn4_a p_dn4_x vdd vss sg13g2_buf_1
Xbufp_dn3 p_dn3_a p_dn3_x vdd vss sg13g2_buf_1
Xbufp_dn2 p_dn2_a p_dn2_x vdd vss sg13g2_buf_1
Xbufp_dn1 p_dn1_a p_dn1_x vdd vss sg13g2_buf_1
Xbufp_dn0 p_dn0_a p_dn0_x vdd vss sg13g2_buf_1
Xbufn_msb n_msb_a n_msb_x vdd vss sg13g2_buf_1
Xbufn_up8 n_up8_a n_up8_x vdd vss sg13g2_buf_1
Xbufn_up7 n_up7_a n_up7_x vdd vss sg13g2_buf_1
Xbufn_up6 n_up6_a n_up6_x vdd vss sg13g2_buf_1
Xbufn_up5 n_up5_a n_up5_x vdd vss sg13g2_buf_1
Xbufn_up4 n_up4_a n_up4_x vdd vss sg13g2_buf_1
Xbufn_up3 n_up3_a n_up3_x vdd vss sg13g2_buf_1
Xbufn_up2 n_up2_a n_up2_x vdd vss sg13g2_buf_1
Xbufn_up1 n_up1_a n_up1_x vdd vss sg13g2_buf_1
Xbufn_up0 n_up0_a n_up0_x vdd vss sg13g2_buf_1
Xbufn_dn8 n_dn8_a n_dn8_x vdd vss sg13g2_buf_1
Xbufn_dn7 n_dn7_a n_dn7_x vdd vss sg13g2_buf_1
Xbufn_dn6 n_dn6_a n_dn6_x vdd vss sg13g2_buf_1
Xbufn_dn5 n_dn5_a n_dn5_x vdd vss sg13g2_buf_1
Xbufn_dn4 n_dn4_a n_dn4_x vdd vss sg13g2_buf_1
Xbufn_dn3 n_dn3_a n_dn3_x vdd vss sg13g2_buf_1
Xbufn_dn2 n_dn2_a n_dn2_x vdd vss sg13g2_buf_1
Xbufn_dn1 n_dn1_a n_dn1_x vdd vss sg13g2_buf_1
Xbufn_dn0 n_dn0_a n_dn0_x vdd vss sg13g2_buf_1
Xbufdout9 dout9 dout9_x vdd vss sg13g2_buf_1
Xbufdout8 dout8 dout8_x vdd vss sg13g2_buf_1
Xbufdout7 dout7 dout7_x vdd vss sg13g2_buf_1
Xbufdout6 dout6 dout6_x vdd vss sg13g2_buf_1
Xbufdout5 dout5 dout5_x vdd vss sg13g2_buf_1
Xbufdout4 dout4 dout4_x vdd vss sg13g2_buf_1
Xbufdout3 dout3 dout3_x vdd vss sg13g2_buf_1
Xbufdout2 dout2 dout2_x vdd vss sg13g2_buf_1
Xbufdout1 dout1 dout1_x vdd vss sg13g2_buf_1
Xbufdout0 dout0 dout0_x vdd vss sg13g2_buf_1
Xbufvalid valid valid_x vdd vss sg13g2_buf_1

* estimated wire loads of the top level
XCwclkc clkc vss cparasitic c=15f
XCwsample sample vss cparasitic c=20f

* Estimated loads of the nets between the drawn blocks, from their placement (make placement):
* each bottom-plate line from its driver's output to the array's port, 0.10 fF/um of Metal2
* (0.15 fF/um at 2 um for the MSB and b7 lines), and the VCM and VREF rails from the divider to
* both driver rows, 0.30 fF/um of 5 um TopMetal1.
XCwvcm vcm vss cparasitic c=133f
XCwvref vref vss cparasitic c=129f
XCwpbmsb p_bmsb vss cparasitic c=23.6f
XCwpb7 p_b7 vss cparasitic c=22.1f
XCwpb6 p_b6 vss cparasitic c=13.1f
XCwpb5 p_b5 vss cparasitic c=11.6f
XCwpb4 p_b4 vss cparasitic c=10.1f
XCwpb3 p_b3 vss cparasitic c=8.4f
XCwpb2 p_b2 vss cparasitic c=6.7f
XCwpb1 p_b1 vss cparasitic c=5.0f
XCwpb0 p_b0 vss cparasitic c=3.3f
XCwpbterm p_bterm vss cparasitic c=1.7f
XCwnbmsb n_bmsb vss cparasitic c=23.6f
XCwnb7 n_b7 vss cparasitic c=22.1f
XCwnb6 n_b6 vss cparasitic c=13.1f
XCwnb5 n_b5 vss cparasitic c=11.6f
XCwnb4 n_b4 vss cparasitic c=10.1f
XCwnb3 n_b3 vss cparasitic c=8.4f
XCwnb2 n_b2 vss cparasitic c=6.7f
XCwnb1 n_b1 vss cparasitic c=5.0f
XCwnb0 n_b0 vss cparasitic c=3.3f
XCwnbterm n_bterm vss cparasitic c=1.7f

.ends adc_core

* Estimated load of one top-plate strap until the macro is drawn: TopMetal2 from the array's
* top edge to the switch's output and on to the comparator's input, 20 um as placed, at the
* 0.05 fF/um and via stack that the array's own strap extracts to.
.subckt top_strap top vss
XCwstrap top vss cparasitic c=1.0f
.ends top_strap
