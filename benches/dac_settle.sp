* dac_settle: second-step settling of the DAC in the fourth back-to-back conversion
* Pulse sources through kit buffers play the controller's sequence for an input at the centre of
* code 768 (D9 = D8 = 1, D7 to D0 = 0), so every conversion returns the same charge to VCM.

.param tclk = {1 / 28e6}
.param lsb = {2 * vref / 1024}
.param vdiff = {(768 - 511.5) * lsb}
.param t_edge = {47 * tclk}
.param t_final = {t_edge + 0.95 * tclk}
.param dl = 100p

* supplies, reference and inputs as in the conversion testbench
Vdd vdd 0 {vdd}
Vrefsrc vref_src 0 {vref}
Rref vref_src vref 50
Vinp inp_src 0 {0.5 + vdiff / 2}
Vinn inn_src 0 {0.5 - vdiff / 2}
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

* analog part of the IP
Xswp vinp topp sample vcm vdd 0 bootstrap_switch
Xswn vinn topn sample vcm vdd 0 bootstrap_switch
Xarray topp topn p_msb p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 p_term
+ n_msb n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 n_term 0 cdac_array
Xdrvp cp_msb cp_up8 cp_up7 cp_up6 cp_up5 cp_up4 cp_up3 cp_up2 cp_up1 cp_up0
+ cp_dn8 cp_dn7 cp_dn6 cp_dn5 cp_dn4 cp_dn3 cp_dn2 cp_dn1 cp_dn0
+ p_msb p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 p_term vref vcm vdd 0 dac_driver
Xdrvn cn_msb cn_up8 cn_up7 cn_up6 cn_up5 cn_up4 cn_up3 cn_up2 cn_up1 cn_up0
+ cn_dn8 cn_dn7 cn_dn6 cn_dn5 cn_dn4 cn_dn3 cn_dn2 cn_dn1 cn_dn0
+ n_msb n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 n_term vref vcm vdd 0 dac_driver
Xvcm vref vcm 0 vcm_divider

* comparator as the top-plate load, held in reset so it adds no kickback to the measure
Xcmp topp topn 0 0 outp outn vdd 0 comparator
Xinvp outp_n outp vdd 0 sg13g2_inv_1
Xinvn outn_n outn vdd 0 sg13g2_inv_1

* controller outputs through kit buffers, as at the logic boundary
Xbs sample s_sample vdd 0 sg13g2_buf_4
Vs s_sample 0 pulse(0 {vdd} {tclk + dl} 100p 100p {3 * tclk} {14 * tclk})

* P side: higher, MSB stays on ground, D8 = 1 moves b7 to ground, the rest move to VREF
.subckt ctl out vdd v1=0 v2=0 td=0 pw=1 per=1
Xbuf out src vdd 0 sg13g2_buf_1
Vsrc src 0 pulse({v1} {v2} {td} 100p 100p {pw} {per})
.ends ctl

Xpmsb cp_msb vdd ctl v1=0 v2=0
Xpup8 cp_up8 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={10 * tclk} per={14 * tclk}
Xpup7 cp_up7 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={2 * tclk} per={14 * tclk}
Xpup6 cp_up6 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={3 * tclk} per={14 * tclk}
Xpup5 cp_up5 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={4 * tclk} per={14 * tclk}
Xpup4 cp_up4 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={5 * tclk} per={14 * tclk}
Xpup3 cp_up3 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={6 * tclk} per={14 * tclk}
Xpup2 cp_up2 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={7 * tclk} per={14 * tclk}
Xpup1 cp_up1 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={8 * tclk} per={14 * tclk}
Xpup0 cp_up0 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={10 * tclk} per={14 * tclk}
Xpdn8 cp_dn8 vdd ctl v1=0 v2={vdd} td={6 * tclk + dl} pw={9 * tclk} per={14 * tclk}
Xpdn7 cp_dn7 vdd ctl v1=0 v2=0
Xpdn6 cp_dn6 vdd ctl v1=0 v2=0
Xpdn5 cp_dn5 vdd ctl v1=0 v2=0
Xpdn4 cp_dn4 vdd ctl v1=0 v2=0
Xpdn3 cp_dn3 vdd ctl v1=0 v2=0
Xpdn2 cp_dn2 vdd ctl v1=0 v2=0
Xpdn1 cp_dn1 vdd ctl v1=0 v2=0
Xpdn0 cp_dn0 vdd ctl v1=0 v2=0

* N side: lower, MSB to VREF at the second step, D8 = 1 moves b7 to VREF, the rest to ground
Xnmsb cn_msb vdd ctl v1=0 v2={vdd} td={5 * tclk + dl} pw={10 * tclk} per={14 * tclk}
Xnup8 cn_up8 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={1 * tclk} per={14 * tclk}
Xnup7 cn_up7 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={10 * tclk} per={14 * tclk}
Xnup6 cn_up6 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={10 * tclk} per={14 * tclk}
Xnup5 cn_up5 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={10 * tclk} per={14 * tclk}
Xnup4 cn_up4 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={10 * tclk} per={14 * tclk}
Xnup3 cn_up3 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={10 * tclk} per={14 * tclk}
Xnup2 cn_up2 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={10 * tclk} per={14 * tclk}
Xnup1 cn_up1 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={10 * tclk} per={14 * tclk}
Xnup0 cn_up0 vdd ctl v1={vdd} v2=0 td={5 * tclk + dl} pw={10 * tclk} per={14 * tclk}
Xndn8 cn_dn8 vdd ctl v1=0 v2=0
Xndn7 cn_dn7 vdd ctl v1=0 v2={vdd} td={7 * tclk + dl} pw={8 * tclk} per={14 * tclk}
Xndn6 cn_dn6 vdd ctl v1=0 v2={vdd} td={8 * tclk + dl} pw={7 * tclk} per={14 * tclk}
Xndn5 cn_dn5 vdd ctl v1=0 v2={vdd} td={9 * tclk + dl} pw={6 * tclk} per={14 * tclk}
Xndn4 cn_dn4 vdd ctl v1=0 v2={vdd} td={10 * tclk + dl} pw={5 * tclk} per={14 * tclk}
Xndn3 cn_dn3 vdd ctl v1=0 v2={vdd} td={11 * tclk + dl} pw={4 * tclk} per={14 * tclk}
Xndn2 cn_dn2 vdd ctl v1=0 v2={vdd} td={12 * tclk + dl} pw={3 * tclk} per={14 * tclk}
Xndn1 cn_dn1 vdd ctl v1=0 v2={vdd} td={13 * tclk + dl} pw={2 * tclk} per={14 * tclk}
Xndn0 cn_dn0 vdd ctl v1=0 v2=0

.ic v(vref)={vref} v(vcm)={vref / 2}
.csparam t_edge = {t_edge}
.csparam t_final = {t_final}
.csparam t_stop = {t_final + 1n}
.csparam t_step = {tclk / 35}
.csparam band = {lsb / 2}

.control
set num_threads=1
set xtrtol=7
save v(topp) v(topn) v(vcm)
tran $&t_step $&t_stop uic

* last exit from the half-LSB band around the value at the end of the clock
let vdiff_top = v(topp) - v(topn)
meas tran v_final find vdiff_top at=$&t_final
let deviation = abs(vdiff_top - v_final)
meas tran t_last when deviation=$&band fall=last from=$&t_edge to=$&t_final
meas tran vcm_peak max v(vcm) from=$&t_edge to=$&t_final
let t_settle_ns = (t_last - t_edge) * 1e9
echo "t_settle_ns = $&t_settle_ns"
echo "vcm_peak_v = $&vcm_peak"
.endc
.end
