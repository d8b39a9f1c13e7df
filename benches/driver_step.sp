* driver_step: dac_driver settling on one side's array through two conversions

.param vcm_level=0.65
.param T=35.714n t0=2n tr=200p
.func e(k) {t0+k*T}
.csparam tper={T}
.csparam tzero={t0}
.csparam tedge={tr}
.csparam vsupply={vdd}

* supplies and references
Vdut vdd_dut 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref_node 50
XCref vref_node 0 cap_cmim w=70u l=70u
Vmref vref_node vref_pin 0
Vcm vcm_src 0 {vcm_level}
Rcm vcm_src vcm_pin 10k
XCcm1 vcm_pin 0 cap_cmim w=66.61u l=66.61u
XCcm2 vcm_pin 0 cap_cmim w=66.61u l=66.61u
XCcm3 vcm_pin 0 cap_cmim w=66.61u l=66.61u

* controls, one clock of 28 MHz per move
* Conversion A (edges 0 to 13) takes the higher side's path: step 2 at edge 4, then b7 to b0
* and term to ground. Conversion B (edges 14 to 27) takes the lower side's: the MSB to VREF at
* step 2, then each bit to VREF. Edge 28 resets again.
Vmsb c_msb 0 PWL(0 0 {e(18)} 0 {e(18)+tr} {vdd} {e(28)} {vdd} {e(28)+tr} 0)
Vup8 c_up8 0 PWL(0 {vdd} {e(4)} {vdd} {e(4)+tr} 0 {e(14)} 0 {e(14)+tr} {vdd} {e(18)} {vdd} {e(18)+tr} 0 {e(19)} 0 {e(19)+tr} {vdd})
Vup7 c_up7 0 PWL(0 {vdd} {e(4)} {vdd} {e(4)+tr} 0 {e(14)} 0 {e(14)+tr} {vdd} {e(18)} {vdd} {e(18)+tr} 0 {e(20)} 0 {e(20)+tr} {vdd})
Vup6 c_up6 0 PWL(0 {vdd} {e(4)} {vdd} {e(4)+tr} 0 {e(14)} 0 {e(14)+tr} {vdd} {e(18)} {vdd} {e(18)+tr} 0 {e(21)} 0 {e(21)+tr} {vdd})
Vup5 c_up5 0 PWL(0 {vdd} {e(4)} {vdd} {e(4)+tr} 0 {e(14)} 0 {e(14)+tr} {vdd} {e(18)} {vdd} {e(18)+tr} 0 {e(22)} 0 {e(22)+tr} {vdd})
Vup4 c_up4 0 PWL(0 {vdd} {e(4)} {vdd} {e(4)+tr} 0 {e(14)} 0 {e(14)+tr} {vdd} {e(18)} {vdd} {e(18)+tr} 0 {e(23)} 0 {e(23)+tr} {vdd})
Vup3 c_up3 0 PWL(0 {vdd} {e(4)} {vdd} {e(4)+tr} 0 {e(14)} 0 {e(14)+tr} {vdd} {e(18)} {vdd} {e(18)+tr} 0 {e(24)} 0 {e(24)+tr} {vdd})
Vup2 c_up2 0 PWL(0 {vdd} {e(4)} {vdd} {e(4)+tr} 0 {e(14)} 0 {e(14)+tr} {vdd} {e(18)} {vdd} {e(18)+tr} 0 {e(25)} 0 {e(25)+tr} {vdd})
Vup1 c_up1 0 PWL(0 {vdd} {e(4)} {vdd} {e(4)+tr} 0 {e(14)} 0 {e(14)+tr} {vdd} {e(18)} {vdd} {e(18)+tr} 0 {e(26)} 0 {e(26)+tr} {vdd})
Vup0 c_up0 0 PWL(0 {vdd} {e(4)} {vdd} {e(4)+tr} 0 {e(14)} 0 {e(14)+tr} {vdd} {e(18)} {vdd} {e(18)+tr} 0 {e(27)} 0 {e(27)+tr} {vdd})
Vdn8 c_dn8 0 PWL(0 0 {e(5)} 0 {e(5)+tr} {vdd} {e(14)} {vdd} {e(14)+tr} 0)
Vdn7 c_dn7 0 PWL(0 0 {e(6)} 0 {e(6)+tr} {vdd} {e(14)} {vdd} {e(14)+tr} 0)
Vdn6 c_dn6 0 PWL(0 0 {e(7)} 0 {e(7)+tr} {vdd} {e(14)} {vdd} {e(14)+tr} 0)
Vdn5 c_dn5 0 PWL(0 0 {e(8)} 0 {e(8)+tr} {vdd} {e(14)} {vdd} {e(14)+tr} 0)
Vdn4 c_dn4 0 PWL(0 0 {e(9)} 0 {e(9)+tr} {vdd} {e(14)} {vdd} {e(14)+tr} 0)
Vdn3 c_dn3 0 PWL(0 0 {e(10)} 0 {e(10)+tr} {vdd} {e(14)} {vdd} {e(14)+tr} 0)
Vdn2 c_dn2 0 PWL(0 0 {e(11)} 0 {e(11)+tr} {vdd} {e(14)} {vdd} {e(14)+tr} 0)
Vdn1 c_dn1 0 PWL(0 0 {e(12)} 0 {e(12)+tr} {vdd} {e(14)} {vdd} {e(14)+tr} 0)
Vdn0 c_dn0 0 PWL(0 0 {e(13)} 0 {e(13)+tr} {vdd} {e(14)} {vdd} {e(14)+tr} 0)

* kit buffers at the block boundary
Xbmsb msb c_msb vdd_buf 0 sg13g2_buf_1
Xbup8 up8 c_up8 vdd_buf 0 sg13g2_buf_1
Xbup7 up7 c_up7 vdd_buf 0 sg13g2_buf_1
Xbup6 up6 c_up6 vdd_buf 0 sg13g2_buf_1
Xbup5 up5 c_up5 vdd_buf 0 sg13g2_buf_1
Xbup4 up4 c_up4 vdd_buf 0 sg13g2_buf_1
Xbup3 up3 c_up3 vdd_buf 0 sg13g2_buf_1
Xbup2 up2 c_up2 vdd_buf 0 sg13g2_buf_1
Xbup1 up1 c_up1 vdd_buf 0 sg13g2_buf_1
Xbup0 up0 c_up0 vdd_buf 0 sg13g2_buf_1
Xbdn8 dn8 c_dn8 vdd_buf 0 sg13g2_buf_1
Xbdn7 dn7 c_dn7 vdd_buf 0 sg13g2_buf_1
Xbdn6 dn6 c_dn6 vdd_buf 0 sg13g2_buf_1
Xbdn5 dn5 c_dn5 vdd_buf 0 sg13g2_buf_1
Xbdn4 dn4 c_dn4 vdd_buf 0 sg13g2_buf_1
Xbdn3 dn3 c_dn3 vdd_buf 0 sg13g2_buf_1
Xbdn2 dn2 c_dn2 vdd_buf 0 sg13g2_buf_1
Xbdn1 dn1 c_dn1 vdd_buf 0 sg13g2_buf_1
Xbdn0 dn0 c_dn0 vdd_buf 0 sg13g2_buf_1

Xdut msb up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ b_msb b7 b6 b5 b4 b3 b2 b1 b0 term vref_pin vcm_pin vdd_dut 0 dac_driver

* the array, P half driven, N half held with its bottom plates on ground and its top plate
* near 0.5 V at DC only
Xarray top topn b_msb b7 b6 b5 b4 b3 b2 b1 b0 term
+ 0 0 0 0 0 0 0 0 0 0 0 cdac_array
Vtopn topn_src 0 0.5
Rtopn topn_src topn 1G

* top plate: straps, switch and comparator input, held near 0.5 V only at DC
XCtop top 0 cparasitic c=30f
Vtop top_src 0 0.5
Rtop top_src top 1G

* The series nodes of the NOR stacks have no DC path but subthreshold leakage, which at
* ss and -40 C is too small for the operating point to converge. A 1 Tohm shunt on every node
* gives them one and leaks under 1 pA.
.option rshunt=1e12

.control
set num_threads=1
save v(top) v(vcm_pin) v(vref_pin) i(vmref) i(vdut)
save v(b_msb) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(term)
* The gate nets go by the names that the drawn driver labels them with in its top cell, as its
* extraction has them, so that the model's own runs of this deck find them too.
save v(xdut.xmsb_ref_gate) v(xdut.xmsb_vss_gate)
save v(xdut.xbit7_ref_gate) v(xdut.xbit7_vss_gate) v(xdut.xbit7_vcm_gate_p) v(xdut.xbit7_vcm_gate_n)
save v(xdut.xbit6_ref_gate) v(xdut.xbit6_vss_gate) v(xdut.xbit6_vcm_gate_p) v(xdut.xbit6_vcm_gate_n)
save v(xdut.xbit5_ref_gate) v(xdut.xbit5_vss_gate) v(xdut.xbit5_vcm_gate_p) v(xdut.xbit5_vcm_gate_n)
save v(xdut.xbit4_ref_gate) v(xdut.xbit4_vss_gate) v(xdut.xbit4_vcm_gate_p) v(xdut.xbit4_vcm_gate_n)
save v(xdut.xbit3_ref_gate) v(xdut.xbit3_vss_gate) v(xdut.xbit3_vcm_gate_p) v(xdut.xbit3_vcm_gate_n)
save v(xdut.xbit2_ref_gate) v(xdut.xbit2_vss_gate) v(xdut.xbit2_vcm_gate_p) v(xdut.xbit2_vcm_gate_n)
save v(xdut.xbit1_ref_gate) v(xdut.xbit1_vss_gate) v(xdut.xbit1_vcm_gate_p) v(xdut.xbit1_vcm_gate_n)
save v(xdut.xbit0_ref_gate) v(xdut.xbit0_vss_gate) v(xdut.xbit0_vcm_gate_p) v(xdut.xbit0_vcm_gate_n)
save v(xdut.xterm_ref_gate) v(xdut.xterm_vss_gate) v(xdut.xterm_vcm_gate_p) v(xdut.xterm_vcm_gate_n)
let tstop = tzero + 29*tper
let points = 0
tran 10p $&tstop 0 0.2n
let points = length(v(top))
if points < 1000
  echo "driver_step: the transient did not run"
  quit
end

* plates and gates by control index (8 is b7, 0 is term)
let p_8 = v(b7)
let p_7 = v(b6)
let p_6 = v(b5)
let p_5 = v(b4)
let p_4 = v(b3)
let p_3 = v(b2)
let p_2 = v(b1)
let p_1 = v(b0)
let p_0 = v(term)
let rg_8 = v(xdut.xbit7_ref_gate)
let rg_7 = v(xdut.xbit6_ref_gate)
let rg_6 = v(xdut.xbit5_ref_gate)
let rg_5 = v(xdut.xbit4_ref_gate)
let rg_4 = v(xdut.xbit3_ref_gate)
let rg_3 = v(xdut.xbit2_ref_gate)
let rg_2 = v(xdut.xbit1_ref_gate)
let rg_1 = v(xdut.xbit0_ref_gate)
let rg_0 = v(xdut.xterm_ref_gate)
let sg_8 = v(xdut.xbit7_vss_gate)
let sg_7 = v(xdut.xbit6_vss_gate)
let sg_6 = v(xdut.xbit5_vss_gate)
let sg_5 = v(xdut.xbit4_vss_gate)
let sg_4 = v(xdut.xbit3_vss_gate)
let sg_3 = v(xdut.xbit2_vss_gate)
let sg_2 = v(xdut.xbit1_vss_gate)
let sg_1 = v(xdut.xbit0_vss_gate)
let sg_0 = v(xdut.xterm_vss_gate)
let cp_8 = v(xdut.xbit7_vcm_gate_p)
let cp_7 = v(xdut.xbit6_vcm_gate_p)
let cp_6 = v(xdut.xbit5_vcm_gate_p)
let cp_5 = v(xdut.xbit4_vcm_gate_p)
let cp_4 = v(xdut.xbit3_vcm_gate_p)
let cp_3 = v(xdut.xbit2_vcm_gate_p)
let cp_2 = v(xdut.xbit1_vcm_gate_p)
let cp_1 = v(xdut.xbit0_vcm_gate_p)
let cp_0 = v(xdut.xterm_vcm_gate_p)
let cn_8 = v(xdut.xbit7_vcm_gate_n)
let cn_7 = v(xdut.xbit6_vcm_gate_n)
let cn_6 = v(xdut.xbit5_vcm_gate_n)
let cn_5 = v(xdut.xbit4_vcm_gate_n)
let cn_4 = v(xdut.xbit3_vcm_gate_n)
let cn_3 = v(xdut.xbit2_vcm_gate_n)
let cn_2 = v(xdut.xbit1_vcm_gate_n)
let cn_1 = v(xdut.xbit0_vcm_gate_n)
let cn_0 = v(xdut.xterm_vcm_gate_n)

* gate levels at which a switch counts as fully off or starting to turn on
let high = 0.9*vsupply
let low = 0.1*vsupply

* step 2 settling on the top plate
* The error is taken against the plate's value at the next edge, less the part that follows
* VCM at the pin. VCM recovers through 10 kohm with a 200 ns time constant, and that drift is
* common to both halves of the array, so it is not charged to the drivers.
let valid = 1
let kcm = 256/(512 + 30/10.56)
let t_settle = 0
foreach k 4 18
  let ts = tzero + $k*tper + tedge/2
  let te = tzero + ($k + 1)*tper - 0.1n
  meas tran top_end find v(top) at=$&te
  meas tran cm_end find v(vcm_pin) at=$&te
  let err = abs(v(top) - top_end - kcm*(v(vcm_pin) - cm_end))
  let tl = -1
  meas tran tl when err=1m fall=last from=$&ts to=$&te
  let dt = tl - ts
  if dt <= 0
    echo "step 2 at edge $k: no settling crossing found"
    let valid = 0
  end
  if dt > t_settle
    let t_settle = dt
  end
end

* time constant of each move, from the plate's distance to its rail at the pin
* Taken between 10 % and 1 % of the distance, where the switch is in its linear region.
let rail_1 = v(vcm_pin)
let rail_2 = 0*v(vcm_pin)
let rail_3 = v(vref_pin)
let rail_4 = v(vref_pin)
let tau_vcm = 0
let tau_vss = 0
let tau_vref = 0
foreach move 1 2 3 4
  foreach i 8 7 6 5 4 3 2 1 0
    if $move eq 1
      let edge = 4
    end
    if $move eq 2
      let edge = 13 - $i
    end
    if $move eq 3
      let edge = 14
    end
    if $move eq 4
      let edge = 27 - $i
    end
    let ts = tzero + edge*tper + tedge/2
    let tb = tzero + edge*tper - 0.1n
    let te = tzero + (edge + 1)*tper - 0.1n
    let distance = abs(p_$i - rail_$move)
    meas tran d_start find distance at=$&tb
    let l10 = 0.1*d_start
    let l01 = 0.01*d_start
    let t10 = -1
    let t01 = -1
    meas tran t10 when distance=$&l10 fall=last from=$&ts to=$&te
    meas tran t01 when distance=$&l01 fall=last from=$&ts to=$&te
    let tau = (t01 - t10)/ln(10)
    if t10 <= 0 or t01 <= 0
      let valid = 0
    end
    echo "move $move input $i: tau $&tau"
    if $move eq 1
      if tau > tau_vcm
        let tau_vcm = tau
      end
    end
    if $move eq 2
      if tau > tau_vss
        let tau_vss = tau
      end
    end
    if $move gt 2
      if tau > tau_vref
        let tau_vref = tau
      end
    end
  end
end

* MSB: to VREF at edge 18, to ground at edge 28
let rail_18 = v(vref_pin)
let rail_28 = 0*v(vref_pin)
let tau_msb = 0
foreach k 18 28
  let ts = tzero + $k*tper + tedge/2
  let tb = tzero + $k*tper - 0.1n
  let te = tzero + ($k + 1)*tper - 0.1n
  let distance = abs(v(b_msb) - rail_$k)
  meas tran d_start find distance at=$&tb
  let l10 = 0.1*d_start
  let l01 = 0.01*d_start
  let t10 = -1
  let t01 = -1
  meas tran t10 when distance=$&l10 fall=last from=$&ts to=$&te
  meas tran t01 when distance=$&l01 fall=last from=$&ts to=$&te
  let tau = (t01 - t10)/ln(10)
  if t10 <= 0 or t01 <= 0
    let valid = 0
  end
  echo "msb edge $k: tau $&tau"
  if tau > tau_msb
    let tau_msb = tau
  end
end

* break-before-make: from the opening switch's last gate drive falling through 0.3 V to the
* closing switch's first gate drive rising through it
* Each drive is taken against the device's own source, the lower terminal of an NMOS and the
* higher of a PMOS, because a gate near its rail can still be off (a VREF PMOS with its gate at
* 0.9 V) or already on. 0.3 V is the kit's threshold at ff_hot less a margin, from the gm/ID
* table (ff_hot, L 0.13u, gm/ID 15 at |Vgs| 0.34 V and 0.29 V).
let von = 0.3
foreach i 8 7 6 5 4 3 2 1 0
  let dr_$i = v(vref_pin) - rg_$i
  let ds_$i = sg_$i
  let low_$i = (p_$i + v(vcm_pin) - abs(p_$i - v(vcm_pin)))/2
  let high_$i = (p_$i + v(vcm_pin) + abs(p_$i - v(vcm_pin)))/2
  let dcn_$i = cn_$i - low_$i
  let dcp_$i = high_$i - cp_$i
end
let dead = 1
foreach i 8 7 6 5 4 3 2 1 0
  foreach move 1 2 3 4
    if $move eq 1
      let edge = 4
    end
    if $move eq 2
      let edge = 13 - $i
    end
    if $move eq 3
      let edge = 14
    end
    if $move eq 4
      let edge = 27 - $i
    end
    let ts = tzero + edge*tper
    let t_off = -1
    let t_on = -1
    let t_cp = -1
    let t_cn = -1
    if $move eq 1
      meas tran t_off when dr_$i=$&von fall=1 from=$&ts
      meas tran t_cp when dcp_$i=$&von rise=1 from=$&ts
      meas tran t_cn when dcn_$i=$&von rise=1 from=$&ts
      let t_on = t_cp
      if t_cn < t_on
        let t_on = t_cn
      end
    end
    if $move eq 3
      meas tran t_off when ds_$i=$&von fall=1 from=$&ts
      meas tran t_on when dr_$i=$&von rise=1 from=$&ts
    end
    if $move eq 2 or $move eq 4
      meas tran t_cp when dcp_$i=$&von fall=1 from=$&ts
      meas tran t_cn when dcn_$i=$&von fall=1 from=$&ts
      let t_off = t_cp
      if t_cn > t_off
        let t_off = t_cn
      end
    end
    if $move eq 2
      meas tran t_on when ds_$i=$&von rise=1 from=$&ts
    end
    if $move eq 4
      meas tran t_on when dr_$i=$&von rise=1 from=$&ts
    end
    if t_off <= 0 or t_on <= 0
      let valid = 0
    end
    let gap = t_on - t_off
    echo "move $move input $i: dead time $&gap"
    if gap < dead
      let dead = gap
    end
  end
end
let dr_msb = v(vref_pin) - v(xdut.xmsb_ref_gate)
let ds_msb = v(xdut.xmsb_vss_gate)
foreach k 18 28
  let ts = tzero + $k*tper
  let t_off = -1
  let t_on = -1
  if $k eq 18
    meas tran t_off when ds_msb=$&von fall=1 from=$&ts
    meas tran t_on when dr_msb=$&von rise=1 from=$&ts
  end
  if $k eq 28
    meas tran t_off when dr_msb=$&von fall=1 from=$&ts
    meas tran t_on when ds_msb=$&von rise=1 from=$&ts
  end
  if t_off <= 0 or t_on <= 0
    let valid = 0
  end
  let gap = t_on - t_off
  echo "msb edge $k: dead time $&gap"
  if gap < dead
    let dead = gap
  end
end

* VREF current while every group leaves VREF for VCM: no charge is due, so any is shoot-through
let ts = tzero + 4*tper
let te = tzero + 5*tper
let i_through = -1
meas tran i_through max i(vmref) from=$&ts to=$&te

* gate-switching power of both sides at 2 MS/s, over conversions A and B
let ts = tzero + 4*tper - 1n
let te = tzero + 29*tper - 1n
let q_supply = 0
meas tran q_supply integ i(vdut) from=$&ts to=$&te
let power = -q_supply*vsupply/2*2e6*2
if i_through < 0 or power <= 0
  let valid = 0
end

let t_settle_ns = t_settle*1e9
let tau_vcm_ns = tau_vcm*1e9
let tau_vss_ns = tau_vss*1e9
let tau_vref_ns = tau_vref*1e9
let tau_msb_ns = tau_msb*1e9
let bbm_dead_ps = dead*1e12
let shoot_through_ua = i_through*1e6
let power_uw = power*1e6
if valid
  echo "t_settle_ns = $&t_settle_ns"
  echo "tau_vcm_ns = $&tau_vcm_ns"
  echo "tau_vss_ns = $&tau_vss_ns"
  echo "tau_vref_ns = $&tau_vref_ns"
  echo "tau_msb_ns = $&tau_msb_ns"
  echo "bbm_dead_ps = $&bbm_dead_ps"
  echo "shoot_through_ua = $&shoot_through_ua"
  echo "power_uw = $&power_uw"
else
  echo "driver_step: a measure failed, no figures printed"
end
.endc

.end
