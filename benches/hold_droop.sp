bootstrap_switch hold droop over one clock at three top-plate levels

* The top plate samples the input at the plate level, and the input then moves to the
* far end of the range. That is the worst input for each plate, because Ms1 then leaks
* into the midpoint and widens the voltage across Ms2.
.param plate=0
.param level={plate < 0.25 ? 1.0 : 0}

* supply and input, stepping 2 ns after the opening edge
Vdd vdd 0 {vdd}
Vsrc src 0 pwl(0 {plate} 129.5n {plate} 129.7n {level})
Rsrc src vin 1k

* common mode, 0.5 V through the divider's 10 kohm and 22.5 pF
Vcmsrc cmsrc 0 0.5
Rcm cmsrc vcm 10k
XCcm1 vcm 0 cap_cmim w=58u l=58u
XCcm2 vcm 0 cap_cmim w=58u l=58u
XCcm3 vcm 0 cap_cmim w=58u l=58u
XCcm4 vcm 0 cap_cmim w=58u l=58u

* sample: track from 20.1 ns to 127.3 ns, then hold
Vsmp smp 0 pulse(0 {vdd} 20n 200p 200p 107n 10u)
Xbuf sample smp vdd 0 sg13g2_buf_2

Xdut vin top sample vcm vdd 0 bootstrap_switch

* top plate, 4 x 1.355 pF, plus wiring
XCt1 top 0 cap_cmim w=30u l=30u
XCt2 top 0 cap_cmim w=30u l=30u
XCt3 top 0 cap_cmim w=30u l=30u
XCt4 top 0 cap_cmim w=30u l=30u
XCwtop top 0 cparasitic c=25f

* In hold the gate's q net floats but for leakage, and at -40 C and 1.32 V the
* operating point fails without a shunt. 1e12 ohm on every node draws under 1 pA.
.option rshunt=1e12

.control
set num_threads=1
save top vin
tran 0.1n 280n

* one fast and one slow clock from 5 ns after the opening edge, once the gate is settled
meas tran top_start find v(top) at=132.3n
meas tran top_fast find v(top) at=168.0n
meas tran top_slow find v(top) at=275.2n
let droop_fast_mv = abs(top_fast - top_start) * 1e3
let droop_slow_mv = abs(top_slow - top_start) * 1e3
echo "droop_fast_mv = $&droop_fast_mv"
echo "droop_slow_mv = $&droop_slow_mv"

* signed drift, for the model
let drift_fast_mv = (top_fast - top_start) * 1e3
let drift_slow_mv = (top_slow - top_start) * 1e3
echo "drift_fast_mv = $&drift_fast_mv"
echo "drift_slow_mv = $&drift_slow_mv"

* sampling pedestal, for the record
meas tran vin_track find v(vin) at=126n
let pedestal_mv = (top_start - vin_track) * 1e3
echo "pedestal_mv = $&pedestal_mv"
.endc

.end
