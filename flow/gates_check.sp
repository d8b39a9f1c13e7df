* routed sar_ctrl as kit cells at 28 MHz: code of a fixed decision pattern and supply current

.include build/flow/sar_ctrl_gates.sp

.param per={1/28e6} t0=20n tr=200p
* decisions D9 to D0 of every conversion: code 715
.param d9=1 d8=0 d7=1 d6=1 d5=0 d4=0 d3=1 d2=0 d1=1 d0=1
* reset is released in the low phase of the first clock, and the synchroniser lets the
* conversions start at the third edge after it
.param tstart={t0 + 3*per}
.csparam supply={vdd} tper={per} tfirst={tstart}
.csparam pattern={512*d9 + 256*d8 + 128*d7 + 64*d6 + 32*d5 + 16*d4 + 8*d3 + 4*d2 + 2*d1 + d0}

vctrl vdd_ctrl 0 {vdd}
vbuf vdd_buf 0 {vdd}

* clock, reset and mode, each through 100 ohm and a kit buffer
vclk clk_src 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2 - tr} {per})
Rclk clk_src clk_in 100
Xclkin clk clk_in vdd_buf 0 sg13g2_buf_2
vrst rst_src 0 pwl(0 0 {t0 + 0.75*per} 0 {t0 + 0.75*per + tr} {vdd})
Rrst rst_src rst_in 100
Xbufrst rst_n rst_in vdd_buf 0 sg13g2_buf_1
vslow slow_src 0 0
Rslow slow_src slow_in 100
Xbufslow slow slow_in vdd_buf 0 sg13g2_buf_1

* latched decisions: each moves 1 ns after clk falls in clocks 3 to 12 and holds through the
* rising edge, as the NAND2 latch does; the pattern repeats every conversion
.func move(c) {c*per + per/2 + 1n}
.func level(d) {d*vdd}
vcmpp cmpp_src 0 pwl(0 {level(d0)} {move(3)} {level(d0)} {move(3) + tr} {level(d9)}
+ {move(4)} {level(d9)} {move(4) + tr} {level(d8)} {move(5)} {level(d8)} {move(5) + tr} {level(d7)}
+ {move(6)} {level(d7)} {move(6) + tr} {level(d6)} {move(7)} {level(d6)} {move(7) + tr} {level(d5)}
+ {move(8)} {level(d5)} {move(8) + tr} {level(d4)} {move(9)} {level(d4)} {move(9) + tr} {level(d3)}
+ {move(10)} {level(d3)} {move(10) + tr} {level(d2)} {move(11)} {level(d2)} {move(11) + tr} {level(d1)}
+ {move(12)} {level(d1)} {move(12) + tr} {level(d0)} {14*per} {level(d0)} r=0 td={tstart})
vcmpn cmpn_src 0 pwl(0 {level(1-d0)} {move(3)} {level(1-d0)} {move(3) + tr} {level(1-d9)}
+ {move(4)} {level(1-d9)} {move(4) + tr} {level(1-d8)} {move(5)} {level(1-d8)} {move(5) + tr} {level(1-d7)}
+ {move(6)} {level(1-d7)} {move(6) + tr} {level(1-d6)} {move(7)} {level(1-d6)} {move(7) + tr} {level(1-d5)}
+ {move(8)} {level(1-d5)} {move(8) + tr} {level(1-d4)} {move(9)} {level(1-d4)} {move(9) + tr} {level(1-d3)}
+ {move(10)} {level(1-d3)} {move(10) + tr} {level(1-d2)} {move(11)} {level(1-d2)} {move(11) + tr} {level(1-d1)}
+ {move(12)} {level(1-d1)} {move(12) + tr} {level(1-d0)} {14*per} {level(1-d0)} r=0 td={tstart})
Xbufcp cmp_p cmpp_src vdd_buf 0 sg13g2_buf_1
Xbufcn cmp_n cmpn_src vdd_buf 0 sg13g2_buf_1

Xctrl clk rst_n slow cmp_p cmp_n sample clkc_en slow_cmp
+ p_msb p_up8 p_up7 p_up6 p_up5 p_up4 p_up3 p_up2 p_up1 p_up0 p_dn8 p_dn7 p_dn6 p_dn5 p_dn4 p_dn3 p_dn2 p_dn1 p_dn0
+ n_msb n_up8 n_up7 n_up6 n_up5 n_up4 n_up3 n_up2 n_up1 n_up0 n_dn8 n_dn7 n_dn6 n_dn5 n_dn4 n_dn3 n_dn2 n_dn1 n_dn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdd_ctrl 0 sar_ctrl

* output loads as in adc_core: buf_4 on sample, buf_1 on every other line
Xbufsample sample_b sample vdd_buf 0 sg13g2_buf_4
Xbufclkc_en clkc_en_b clkc_en vdd_buf 0 sg13g2_buf_1
Xbufslow_cmp slow_cmp_b slow_cmp vdd_buf 0 sg13g2_buf_1
Xbufp_msb p_msb_b p_msb vdd_buf 0 sg13g2_buf_1
Xbufp_up8 p_up8_b p_up8 vdd_buf 0 sg13g2_buf_1
Xbufp_up7 p_up7_b p_up7 vdd_buf 0 sg13g2_buf_1
Xbufp_up6 p_up6_b p_up6 vdd_buf 0 sg13g2_buf_1
Xbufp_up5 p_up5_b p_up5 vdd_buf 0 sg13g2_buf_1
Xbufp_up4 p_up4_b p_up4 vdd_buf 0 sg13g2_buf_1
Xbufp_up3 p_up3_b p_up3 vdd_buf 0 sg13g2_buf_1
Xbufp_up2 p_up2_b p_up2 vdd_buf 0 sg13g2_buf_1
Xbufp_up1 p_up1_b p_up1 vdd_buf 0 sg13g2_buf_1
Xbufp_up0 p_up0_b p_up0 vdd_buf 0 sg13g2_buf_1
Xbufp_dn8 p_dn8_b p_dn8 vdd_buf 0 sg13g2_buf_1
Xbufp_dn7 p_dn7_b p_dn7 vdd_buf 0 sg13g2_buf_1
Xbufp_dn6 p_dn6_b p_dn6 vdd_buf 0 sg13g2_buf_1
Xbufp_dn5 p_dn5_b p_dn5 vdd_buf 0 sg13g2_buf_1
Xbufp_dn4 p_dn4_b p_dn4 vdd_buf 0 sg13g2_buf_1
Xbufp_dn3 p_dn3_b p_dn3 vdd_buf 0 sg13g2_buf_1
Xbufp_dn2 p_dn2_b p_dn2 vdd_buf 0 sg13g2_buf_1
Xbufp_dn1 p_dn1_b p_dn1 vdd_buf 0 sg13g2_buf_1
Xbufp_dn0 p_dn0_b p_dn0 vdd_buf 0 sg13g2_buf_1
Xbufn_msb n_msb_b n_msb vdd_buf 0 sg13g2_buf_1
Xbufn_up8 n_up8_b n_up8 vdd_buf 0 sg13g2_buf_1
Xbufn_up7 n_up7_b n_up7 vdd_buf 0 sg13g2_buf_1
Xbufn_up6 n_up6_b n_up6 vdd_buf 0 sg13g2_buf_1
Xbufn_up5 n_up5_b n_up5 vdd_buf 0 sg13g2_buf_1
Xbufn_up4 n_up4_b n_up4 vdd_buf 0 sg13g2_buf_1
Xbufn_up3 n_up3_b n_up3 vdd_buf 0 sg13g2_buf_1
Xbufn_up2 n_up2_b n_up2 vdd_buf 0 sg13g2_buf_1
Xbufn_up1 n_up1_b n_up1 vdd_buf 0 sg13g2_buf_1
Xbufn_up0 n_up0_b n_up0 vdd_buf 0 sg13g2_buf_1
Xbufn_dn8 n_dn8_b n_dn8 vdd_buf 0 sg13g2_buf_1
Xbufn_dn7 n_dn7_b n_dn7 vdd_buf 0 sg13g2_buf_1
Xbufn_dn6 n_dn6_b n_dn6 vdd_buf 0 sg13g2_buf_1
Xbufn_dn5 n_dn5_b n_dn5 vdd_buf 0 sg13g2_buf_1
Xbufn_dn4 n_dn4_b n_dn4 vdd_buf 0 sg13g2_buf_1
Xbufn_dn3 n_dn3_b n_dn3 vdd_buf 0 sg13g2_buf_1
Xbufn_dn2 n_dn2_b n_dn2 vdd_buf 0 sg13g2_buf_1
Xbufn_dn1 n_dn1_b n_dn1 vdd_buf 0 sg13g2_buf_1
Xbufn_dn0 n_dn0_b n_dn0 vdd_buf 0 sg13g2_buf_1
Xbufdout9 dout9_b dout9 vdd_buf 0 sg13g2_buf_1
Xbufdout8 dout8_b dout8 vdd_buf 0 sg13g2_buf_1
Xbufdout7 dout7_b dout7 vdd_buf 0 sg13g2_buf_1
Xbufdout6 dout6_b dout6 vdd_buf 0 sg13g2_buf_1
Xbufdout5 dout5_b dout5 vdd_buf 0 sg13g2_buf_1
Xbufdout4 dout4_b dout4 vdd_buf 0 sg13g2_buf_1
Xbufdout3 dout3_b dout3 vdd_buf 0 sg13g2_buf_1
Xbufdout2 dout2_b dout2 vdd_buf 0 sg13g2_buf_1
Xbufdout1 dout1_b dout1 vdd_buf 0 sg13g2_buf_1
Xbufdout0 dout0_b dout0 vdd_buf 0 sg13g2_buf_1
Xbufvalid valid_b valid vdd_buf 0 sg13g2_buf_1

.control
set num_threads=1
save i(vctrl) valid_b dout9_b dout8_b dout7_b dout6_b dout5_b dout4_b dout3_b dout2_b dout1_b dout0_b
let half = supply/2
let conversion = 14*tper
let tstop = tfirst + 2*conversion + 1n
tran 0.5n $&tstop

* dout and valid in clock 13 of each conversion; the first after reset raises no valid
let read_first = tfirst + 13.5*tper
let read_second = read_first + conversion
meas tran valid_first find v(valid_b) at=$&read_first
meas tran valid_second find v(valid_b) at=$&read_second
let code = 0
let weight = 512
foreach node dout9_b dout8_b dout7_b dout6_b dout5_b dout4_b dout3_b dout2_b dout1_b dout0_b
  meas tran level_$node find v($node) at=$&read_second
  let code = code + weight*(level_$node gt half)
  let weight = weight/2
end
let right = (code eq pattern) and (valid_first lt half) and (valid_second gt half)

* controller supply over both whole conversions
let from = tfirst
let to = tfirst + 2*conversion
meas tran charge integ i(vctrl) from=$&from to=$&to
let current_ua = -charge/(to - from)*1e6
let power_uw = current_ua*supply

echo "code = $&code"
echo "code_right = $&right"
echo "controller_current_ua = $&current_ua"
echo "controller_power_uw = $&power_uw"
.endc
.end
