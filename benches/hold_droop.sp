bootstrap_switch hold droop, input at 0 V, top plate lifted to 0.5 V

* supply and input
Vdd vdd 0 {vdd}
Vsrc src 0 0
Rsrc src vin 1k

* common mode, 0.5 V through the divider's 10 kohm and 20 pF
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

* top plate, 4 x 1.355 pF to the bottom plate, plus wiring
XCt1 top bot cap_cmim w=30u l=30u
XCt2 top bot cap_cmim w=30u l=30u
XCt3 top bot cap_cmim w=30u l=30u
XCt4 top bot cap_cmim w=30u l=30u
XCwtop top 0 cparasitic c=25f

* bottom plate steps up 0.5 V 5 ns after the switch opens
Vbot bot 0 pwl(0 0 132.3n 0 132.5n 0.5)

.control
set num_threads=1
save top
tran 0.1n 1.7u

* from 20 ns after the step to the ends of the fast (393 ns) and slow (1.57 us) holds
meas tran top_start find v(top) at=152.5n
meas tran top_fast find v(top) at=520.3n
meas tran top_slow find v(top) at=1697.3n
let droop_fast_mv = abs(top_fast - top_start) * 1e3
let droop_slow_mv = abs(top_slow - top_start) * 1e3
echo "droop_fast_mv = $&droop_fast_mv"
echo "droop_slow_mv = $&droop_slow_mv"
.endc

.end
