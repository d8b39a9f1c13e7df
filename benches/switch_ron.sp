bootstrap_switch on resistance over the input range and step tracking

Vdd vdd 0 {vdd}

* common mode, 0.5 V through the divider's 10 kohm and 20 pF
Vcmsrc cmsrc 0 0.5
Rcm cmsrc vcm 10k
XCcm1 vcm 0 cap_cmim w=58u l=58u
XCcm2 vcm 0 cap_cmim w=58u l=58u
XCcm3 vcm 0 cap_cmim w=58u l=58u
XCcm4 vcm 0 cap_cmim w=58u l=58u

* sample: 107 ns track every 160 ns, the first from 20.1 ns
Vsmp smp 0 pulse(0 {vdd} 20n 200p 200p 107n 160n)
Xbufr sample_r smp vdd 0 sg13g2_buf_2
Xbuft sample_t smp vdd 0 sg13g2_buf_2

* on resistance: the output sits 20 mV above the source, and the level steps
* 0, 0.25, 0.5, 0.75, 1.0 V in the holds
Vlevel src 0 pwl(0 0 160n 0 160.2n 0.25 320n 0.25 320.2n 0.5 480n 0.5 480.2n 0.75 640n 0.75 640.2n 1.0)
Rsrc src vin 1k
Vforce out src 20m
Xron vin out sample_r vcm vdd 0 bootstrap_switch

* tracking: the input steps from 0 to 1.0 V as the second track starts, top plate at 0 V
Vstep srct 0 pwl(0 0 180.1n 0 180.2n 1.0)
Rsrct srct vint 1k
Xtrk vint top sample_t vcm vdd 0 bootstrap_switch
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
save vin out i(vforce) top
tran 0.1n 820n

* 100 ns into each track
let ron = (v(out) - v(vin)) / abs(i(vforce))
meas tran ron_0v00_ohm find ron at=120.1n
meas tran ron_0v25_ohm find ron at=280.1n
meas tran ron_0v50_ohm find ron at=440.1n
meas tran ron_0v75_ohm find ron at=600.1n
meas tran ron_1v00_ohm find ron at=760.1n
let rons = vector(5)
let rons[0] = ron_0v00_ohm
let rons[1] = ron_0v25_ohm
let rons[2] = ron_0v50_ohm
let rons[3] = ron_0v75_ohm
let rons[4] = ron_1v00_ohm
let ron_max_ohm = vecmax(rons)
echo "ron_max_ohm = $&ron_max_ohm"

* as the sample edge starts to fall, 107 ns after the step
meas tran top_end find v(top) at=287.2n
let track_error_mv = abs(1.0 - top_end) * 1e3
echo "track_error_mv = $&track_error_mv"
.endc

.end
