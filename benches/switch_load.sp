bootstrap_switch capacitance at the top plate in hold

* supply and input, input at mid-scale
Vdd vdd 0 {vdd}
Vsrc src 0 0.5
Rsrc src vin 1k

* common mode, 0.5 V through the divider's 10 kohm and 22.5 pF
Vcmsrc cmsrc 0 0.5
Rcm cmsrc vcm 10k
XCcm1 vcm 0 cap_cmim w=58u l=58u
XCcm2 vcm 0 cap_cmim w=58u l=58u
XCcm3 vcm 0 cap_cmim w=58u l=58u
XCcm4 vcm 0 cap_cmim w=58u l=58u

* sample held low, so the switch is open and the midpoint tied
Vsmp smp 0 0
Xbuf sample smp vdd 0 sg13g2_buf_2

* top plate held at the sampled level, with the probe on it
Vprobe top 0 dc 0.5 ac 1
Xdut vin top sample vcm vdd 0 bootstrap_switch

* In hold the gate's q net floats but for leakage, and at -40 C and 1.32 V the
* operating point fails without a shunt. 1e12 ohm on every node draws under 1 pA.
.option rshunt=1e12

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_out_ff = abs(imag(i(vprobe))) / (2 * pi * 1e6) * 1e15
echo "c_out_ff = $&c_out_ff"
op
print v(xdut.g) v(xdut.q) v(xdut.mid)
.endc

.end
