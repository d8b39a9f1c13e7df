* comparator_load: the comparator's own load on each top plate in reset, for the model

* Both inputs sit at 0.5 V and the clock is low, as while the DAC moves. Each input is probed in
* turn, so the figure per side is Cp + 2 Cx, with Cx between the two inputs.

Vdd vdd 0 {vdd}
Vclkc clkc 0 0
Vslow slow 0 0

Xcmp topp topn clkc slow outp outn vdd 0 comparator
Xinvp outp_n outp vdd 0 sg13g2_inv_1
Xinvn outn_n outn vdd 0 sg13g2_inv_1

Vtopp topp 0 dc 0.5 ac 1
Vtopn topn 0 dc 0.5 ac 0

.control
set num_threads=1
let omega = 2 * pi * 1e6
ac lin 1 1e6 1e6
let total_p = -imag(i(vtopp)) / omega * 1e15
let cx_pn = imag(i(vtopn)) / omega * 1e15
set total_p = "$&total_p"
set cx_pn = "$&cx_pn"
alter vtopp ac = 0
alter vtopn ac = 1
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let total_n = -imag(i(vtopn)) / omega * 1e15
let cx_np = imag(i(vtopp)) / omega * 1e15
let total_p = $total_p
let cx_pn = $cx_pn
let load_p_ff = total_p + cx_pn
let load_n_ff = total_n + cx_np
let cx_ff = (cx_pn + cx_np) / 2
let comparator_load_ff = load_p_ff
if load_n_ff > load_p_ff
  let comparator_load_ff = load_n_ff
end
echo "load_p_ff = $&load_p_ff"
echo "load_n_ff = $&load_n_ff"
echo "cx_ff = $&cx_ff"
echo "comparator_load_ff = $&comparator_load_ff"
.endc
.end
