* array_coupling: top-plate capacitance of the extracted cdac_array to ground and between the halves
* Every bottom plate is held at the same AC potential as its own half's top plate, so the
* unit capacitors carry no current and only the wiring's capacitance is seen. Two copies:
* in xa the P half (topp and every p_ plate) moves by 1 V AC and the N half stays at 0,
* in xb the other way round. vss, the shield, the dummies and the substrate stay at 0.
* The current of each top-plate source alone (not of its bottom-plate source) is read.
*   C(topp, gnd) = C(topp) in xa less C(topp, N half) from xb
*   C(topn, gnd) = C(topn) in xb less C(topn, P half) from xa
*   C(topp, topn) = the larger of C(topp, N half) and C(topn, P half)

Vtpa tpa 0 dc 0 ac 1
Vbpa bpa 0 dc 0 ac 1
Vtna tna 0 dc 0 ac 0
Vbna bna 0 dc 0 ac 0
Xa tpa tna bpa bpa bpa bpa bpa bpa bpa bpa bpa bpa bna bna bna bna bna bna bna bna bna bna 0 cdac_array

Vtpb tpb 0 dc 0 ac 0
Vbpb bpb 0 dc 0 ac 0
Vtnb tnb 0 dc 0 ac 1
Vbnb bnb 0 dc 0 ac 1
Xb tpb tnb bpb bpb bpb bpb bpb bpb bpb bpb bpb bpb bnb bnb bnb bnb bnb bnb bnb bnb bnb bnb 0 cdac_array

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
* a source's current flows from its + node through it, so the one that drives reads -j w C
let c_topp_self = -imag(i(vtpa)) / w
let c_topn_self = -imag(i(vtnb)) / w
let c_topn_from_p = imag(i(vtna)) / w
let c_topp_from_n = imag(i(vtpb)) / w
let c_topp_gnd_ff = (c_topp_self - c_topp_from_n) * 1e15
let c_topn_gnd_ff = (c_topn_self - c_topn_from_p) * 1e15
let c_topp_topn_ff = max(c_topp_from_n, c_topn_from_p) * 1e15
let cp_2cx_ff = max(c_topp_gnd_ff, c_topn_gnd_ff) + 2 * c_topp_topn_ff
echo "c_topp_gnd_ff = $&c_topp_gnd_ff"
echo "c_topn_gnd_ff = $&c_topn_gnd_ff"
echo "c_topp_topn_ff = $&c_topp_topn_ff"
echo "cp_2cx_ff = $&cp_2cx_ff"
.endc
.end
