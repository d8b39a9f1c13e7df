* top_plate_load: whole top-plate load per side in hold, switch and comparator and array wiring

* Each top plate is driven by its own source. Every bottom plate of a side carries the same AC
* signal as its top plate, so the unit capacitors carry no current, and what each source draws
* is the parasitic load alone. The switch is in hold with its input at 0.5 V, and the comparator
* in reset, as while the DAC moves. The figure per side is Cp + 2 Cx, with Cx between the halves,
* straps in.

.param fprobe=1e6
.csparam fprobe={fprobe}

Vdd vdd 0 {vdd}

* references and inputs as the converter sees them in hold
Vcm vcm 0 {vref / 2}
Vinp inp 0 0.5
Vinn inn 0 0.5

* switches open, comparator clock low
Vsample sample 0 0
Vclkc clkc 0 0
Vslow slow 0 0

Xswp inp topp sample vcm vdd 0 bootstrap_switch
Xswn inn topn sample vcm vdd 0 bootstrap_switch
Xcmp topp topn clkc slow outp outn vdd 0 comparator
Xinvp outp_n outp vdd 0 sg13g2_inv_1
Xinvn outn_n outn vdd 0 sg13g2_inv_1

* the straps' estimate, as adc_core holds it
.include circuits/adc_core.sp
Xstrapp topp 0 top_strap
Xstrapn topn 0 top_strap

Xarray topp topn p_msb p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 p_term
+ n_msb n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 n_term 0 cdac_array

* top plates at 0.5 V, the P side probed first
Vtopp topp 0 dc 0.5 ac 1
Vtopn topn 0 dc 0.5 ac 0

* bottom plates at their track levels, each with its own top plate's AC signal
Vp_msb p_msb 0 dc 0 ac 1
Vp_b7 p_b7 0 dc {vref} ac 1
Vp_b6 p_b6 0 dc {vref} ac 1
Vp_b5 p_b5 0 dc {vref} ac 1
Vp_b4 p_b4 0 dc {vref} ac 1
Vp_b3 p_b3 0 dc {vref} ac 1
Vp_b2 p_b2 0 dc {vref} ac 1
Vp_b1 p_b1 0 dc {vref} ac 1
Vp_b0 p_b0 0 dc {vref} ac 1
Vp_term p_term 0 dc {vref} ac 1
Vn_msb n_msb 0 dc 0 ac 0
Vn_b7 n_b7 0 dc {vref} ac 0
Vn_b6 n_b6 0 dc {vref} ac 0
Vn_b5 n_b5 0 dc {vref} ac 0
Vn_b4 n_b4 0 dc {vref} ac 0
Vn_b3 n_b3 0 dc {vref} ac 0
Vn_b2 n_b2 0 dc {vref} ac 0
Vn_b1 n_b1 0 dc {vref} ac 0
Vn_b0 n_b0 0 dc {vref} ac 0
Vn_term n_term 0 dc {vref} ac 0

.control
set num_threads=1
let omega = 2 * pi * $&fprobe

ac lin 1 $&fprobe $&fprobe
let total_p = -imag(i(vtopp)) / omega * 1e15
let cx_pn = imag(i(vtopn)) / omega * 1e15
set total_p = "$&total_p"
set cx_pn = "$&cx_pn"

alter vtopp ac = 0
alter vtopn ac = 1
foreach plate msb b7 b6 b5 b4 b3 b2 b1 b0 term
  alter vp_$plate ac = 0
  alter vn_$plate ac = 1
end
ac lin 1 $&fprobe $&fprobe
let omega = 2 * pi * $&fprobe
let total_n = -imag(i(vtopn)) / omega * 1e15
let cx_np = imag(i(vtopp)) / omega * 1e15
let total_p = $total_p
let cx_pn = $cx_pn

* per side: Cp to ground plus twice the coupling to the other half
let load_p = total_p + cx_pn
let load_n = total_n + cx_np
let top_plate_load_ff = load_p
if load_n > load_p
  let top_plate_load_ff = load_n
end
let cx_ff = (cx_pn + cx_np) / 2
echo "load_p_ff = $&load_p"
echo "load_n_ff = $&load_n"
echo "cx_ff = $&cx_ff"
echo "top_plate_load_ff = $&top_plate_load_ff"
.endc
.end
