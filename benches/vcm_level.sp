* vcm_level: divider output, its Thevenin resistance and decoupling, and the static reference drop
Vrefsrc vref_src 0 {vref}
Rref vref_src vref 50
Itest 0 vcm 0
Xvcm vref vcm 0 vcm_divider

.csparam vref_level = {vref}

.control
set num_threads=1
op
let vcm_v = v(vcm)
let vref_drop_mv = (vref_level - v(vref)) * 1e3
echo "vcm_v = $&vcm_v"
echo "vref_drop_mv = $&vref_drop_mv"
set vcm_unloaded = "$&vcm_v"

* 1 uA pushed into VCM gives its Thevenin resistance
alter itest dc = 1u
op
let vcm_rth_kohm = (v(vcm) - $vcm_unloaded) / 1u / 1e3
echo "vcm_rth_kohm = $&vcm_rth_kohm"

* 1 A AC into VCM gives its impedance; the decoupling is the imaginary part of its inverse
alter itest acmag = 1
ac lin 1 1meg 1meg
let vcm_cap_pf = imag(1 / v(vcm)) / (2 * pi * 1e6) * 1e12
echo "vcm_cap_pf = $&vcm_cap_pf"
.endc
.end
