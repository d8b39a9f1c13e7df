bootstrap_switch device voltages through track and hold, input at 1.0 V and at 0 V

* supply and input: 1.0 V in the first and third conversions, 0 V in the second
Vdd vdd 0 {vdd}
Vsrc src 0 pwl(0 1.0 300n 1.0 300.2n 0 800n 0 800.2n 1.0)
Rsrc src vin 1k

* common mode, 0.5 V through the divider's 10 kohm and 22.5 pF
Vcmsrc cmsrc 0 0.5
Rcm cmsrc vcm 10k
XCcm1 vcm 0 cap_cmim w=58u l=58u
XCcm2 vcm 0 cap_cmim w=58u l=58u
XCcm3 vcm 0 cap_cmim w=58u l=58u
XCcm4 vcm 0 cap_cmim w=58u l=58u

* sample: 107 ns track every 500 ns from 20.1 ns, as in fast mode
Vsmp smp 0 pulse(0 {vdd} 20n 200p 200p 107n 500n)
Xbuf sample smp vdd 0 sg13g2_buf_2

Xdut vin top sample vcm vdd 0 bootstrap_switch

* top plate, 4 x 1.355 pF, plus wiring
XCt1 top 0 cap_cmim w=30u l=30u
XCt2 top 0 cap_cmim w=30u l=30u
XCt3 top 0 cap_cmim w=30u l=30u
XCt4 top 0 cap_cmim w=30u l=30u
XCwtop top 0 cparasitic c=25f

* the kit checks its own limits and logs each step past them
.param SWSOA=1

* In hold the gate's q net floats but for leakage, and at -40 C and 1.32 V the
* operating point fails without a shunt. 1e12 ohm on every node draws under 1 pA.
.option rshunt=1e12

.control
set num_threads=1
tran 0.05n 1.2u

define largest(a, b) vecmax(abs(a - b))

* pairs tied together in the netlist are left out
* measures typed out by benches/gen_switch_stress.py
* mi1n: sb sample vss vss
let mi1n_vgs_max_v = largest(v(sample), 0)
let mi1n_vgd_max_v = largest(v(sample), v(xdut.sb))
let mi1n_vgb_max_v = largest(v(sample), 0)
let mi1n_vds_max_v = largest(v(xdut.sb), 0)
let mi1n_vdb_max_v = largest(v(xdut.sb), 0)

* mi1p: sb sample vdd vdd
let mi1p_vgs_max_v = largest(v(sample), v(vdd))
let mi1p_vgd_max_v = largest(v(sample), v(xdut.sb))
let mi1p_vgb_max_v = largest(v(sample), v(vdd))
let mi1p_vds_max_v = largest(v(xdut.sb), v(vdd))
let mi1p_vdb_max_v = largest(v(xdut.sb), v(vdd))

* mi2n: sd sb q vss
let mi2n_vgs_max_v = largest(v(xdut.sb), v(xdut.q))
let mi2n_vgd_max_v = largest(v(xdut.sb), v(xdut.sd))
let mi2n_vgb_max_v = largest(v(xdut.sb), 0)
let mi2n_vds_max_v = largest(v(xdut.sd), v(xdut.q))
let mi2n_vdb_max_v = largest(v(xdut.sd), 0)
let mi2n_vsb_max_v = largest(v(xdut.q), 0)

* mi2p: sd sb vdd vdd
let mi2p_vgs_max_v = largest(v(xdut.sb), v(vdd))
let mi2p_vgd_max_v = largest(v(xdut.sb), v(xdut.sd))
let mi2p_vgb_max_v = largest(v(xdut.sb), v(vdd))
let mi2p_vds_max_v = largest(v(xdut.sd), v(vdd))
let mi2p_vdb_max_v = largest(v(xdut.sd), v(vdd))

* mi3n: se sd vss vss
let mi3n_vgs_max_v = largest(v(xdut.sd), 0)
let mi3n_vgd_max_v = largest(v(xdut.sd), v(xdut.se))
let mi3n_vgb_max_v = largest(v(xdut.sd), 0)
let mi3n_vds_max_v = largest(v(xdut.se), 0)
let mi3n_vdb_max_v = largest(v(xdut.se), 0)

* mi3p: se sd vdd vdd
let mi3p_vgs_max_v = largest(v(xdut.sd), v(vdd))
let mi3p_vgd_max_v = largest(v(xdut.sd), v(xdut.se))
let mi3p_vgb_max_v = largest(v(xdut.sd), v(vdd))
let mi3p_vds_max_v = largest(v(xdut.se), v(vdd))
let mi3p_vdb_max_v = largest(v(xdut.se), v(vdd))

* mi4n: sf se q vss
let mi4n_vgs_max_v = largest(v(xdut.se), v(xdut.q))
let mi4n_vgd_max_v = largest(v(xdut.se), v(xdut.sf))
let mi4n_vgb_max_v = largest(v(xdut.se), 0)
let mi4n_vds_max_v = largest(v(xdut.sf), v(xdut.q))
let mi4n_vdb_max_v = largest(v(xdut.sf), 0)
let mi4n_vsb_max_v = largest(v(xdut.q), 0)

* mi4p: sf se vdd vdd
let mi4p_vgs_max_v = largest(v(xdut.se), v(vdd))
let mi4p_vgd_max_v = largest(v(xdut.se), v(xdut.sf))
let mi4p_vgb_max_v = largest(v(xdut.se), v(vdd))
let mi4p_vds_max_v = largest(v(xdut.sf), v(vdd))
let mi4p_vdb_max_v = largest(v(xdut.sf), v(vdd))

* mi5n: si sf vss vss
let mi5n_vgs_max_v = largest(v(xdut.sf), 0)
let mi5n_vgd_max_v = largest(v(xdut.sf), v(xdut.si))
let mi5n_vgb_max_v = largest(v(xdut.sf), 0)
let mi5n_vds_max_v = largest(v(xdut.si), 0)
let mi5n_vdb_max_v = largest(v(xdut.si), 0)

* mi5p: si sf vdd vdd
let mi5p_vgs_max_v = largest(v(xdut.sf), v(vdd))
let mi5p_vgd_max_v = largest(v(xdut.sf), v(xdut.si))
let mi5p_vgb_max_v = largest(v(xdut.sf), v(vdd))
let mi5p_vds_max_v = largest(v(xdut.si), v(vdd))
let mi5p_vdb_max_v = largest(v(xdut.si), v(vdd))

* mi6n: sh si vss vss
let mi6n_vgs_max_v = largest(v(xdut.si), 0)
let mi6n_vgd_max_v = largest(v(xdut.si), v(xdut.sh))
let mi6n_vgb_max_v = largest(v(xdut.si), 0)
let mi6n_vds_max_v = largest(v(xdut.sh), 0)
let mi6n_vdb_max_v = largest(v(xdut.sh), 0)

* mi6p: sh si vdd vdd
let mi6p_vgs_max_v = largest(v(xdut.si), v(vdd))
let mi6p_vgd_max_v = largest(v(xdut.si), v(xdut.sh))
let mi6p_vgb_max_v = largest(v(xdut.si), v(vdd))
let mi6p_vds_max_v = largest(v(xdut.sh), v(vdd))
let mi6p_vdb_max_v = largest(v(xdut.sh), v(vdd))

* mq: q sf vss vss
let mq_vgs_max_v = largest(v(xdut.sf), 0)
let mq_vgd_max_v = largest(v(xdut.sf), v(xdut.q))
let mq_vgb_max_v = largest(v(xdut.sf), 0)
let mq_vds_max_v = largest(v(xdut.q), 0)
let mq_vdb_max_v = largest(v(xdut.q), 0)

* mchg: vdd g cbt cbt
let mchg_vgs_max_v = largest(v(xdut.g), v(xdut.cbt))
let mchg_vgd_max_v = largest(v(xdut.g), v(vdd))
let mchg_vgb_max_v = largest(v(xdut.g), v(xdut.cbt))
let mchg_vds_max_v = largest(v(vdd), v(xdut.cbt))
let mchg_vdb_max_v = largest(v(vdd), v(xdut.cbt))

* mcbb: cbb se vss vss
let mcbb_vgs_max_v = largest(v(xdut.se), 0)
let mcbb_vgd_max_v = largest(v(xdut.se), v(xdut.cbb))
let mcbb_vgb_max_v = largest(v(xdut.se), 0)
let mcbb_vds_max_v = largest(v(xdut.cbb), 0)
let mcbb_vdb_max_v = largest(v(xdut.cbb), 0)

* mtop: g p cbt cbt
let mtop_vgs_max_v = largest(v(xdut.p), v(xdut.cbt))
let mtop_vgd_max_v = largest(v(xdut.p), v(xdut.g))
let mtop_vgb_max_v = largest(v(xdut.p), v(xdut.cbt))
let mtop_vds_max_v = largest(v(xdut.g), v(xdut.cbt))
let mtop_vdb_max_v = largest(v(xdut.g), v(xdut.cbt))

* mpu: p g cbt cbt
let mpu_vgs_max_v = largest(v(xdut.g), v(xdut.cbt))
let mpu_vgd_max_v = largest(v(xdut.g), v(xdut.p))
let mpu_vgb_max_v = largest(v(xdut.g), v(xdut.cbt))
let mpu_vds_max_v = largest(v(xdut.p), v(xdut.cbt))
let mpu_vdb_max_v = largest(v(xdut.p), v(xdut.cbt))

* mp1c: p vdd pc vss
let mp1c_vgs_max_v = largest(v(vdd), v(xdut.pc))
let mp1c_vgd_max_v = largest(v(vdd), v(xdut.p))
let mp1c_vgb_max_v = largest(v(vdd), 0)
let mp1c_vds_max_v = largest(v(xdut.p), v(xdut.pc))
let mp1c_vdb_max_v = largest(v(xdut.p), 0)
let mp1c_vsb_max_v = largest(v(xdut.pc), 0)

* mp1: pc sample cbb vss
let mp1_vgs_max_v = largest(v(sample), v(xdut.cbb))
let mp1_vgd_max_v = largest(v(sample), v(xdut.pc))
let mp1_vgb_max_v = largest(v(sample), 0)
let mp1_vds_max_v = largest(v(xdut.pc), v(xdut.cbb))
let mp1_vdb_max_v = largest(v(xdut.pc), 0)
let mp1_vsb_max_v = largest(v(xdut.cbb), 0)

* mp2: p g cbb vss
let mp2_vgs_max_v = largest(v(xdut.g), v(xdut.cbb))
let mp2_vgd_max_v = largest(v(xdut.g), v(xdut.p))
let mp2_vgb_max_v = largest(v(xdut.g), 0)
let mp2_vds_max_v = largest(v(xdut.p), v(xdut.cbb))
let mp2_vdb_max_v = largest(v(xdut.p), 0)
let mp2_vsb_max_v = largest(v(xdut.cbb), 0)

* min: cbb g vin vss
let min_vgs_max_v = largest(v(xdut.g), v(vin))
let min_vgd_max_v = largest(v(xdut.g), v(xdut.cbb))
let min_vgb_max_v = largest(v(xdut.g), 0)
let min_vds_max_v = largest(v(xdut.cbb), v(vin))
let min_vdb_max_v = largest(v(xdut.cbb), 0)
let min_vsb_max_v = largest(v(vin), 0)

* moffc: g vdd sd vss
let moffc_vgs_max_v = largest(v(vdd), v(xdut.sd))
let moffc_vgd_max_v = largest(v(vdd), v(xdut.g))
let moffc_vgb_max_v = largest(v(vdd), 0)
let moffc_vds_max_v = largest(v(xdut.g), v(xdut.sd))
let moffc_vdb_max_v = largest(v(xdut.g), 0)
let moffc_vsb_max_v = largest(v(xdut.sd), 0)

* ms1: mid g1 vin vss
let ms1_vgs_max_v = largest(v(xdut.g1), v(vin))
let ms1_vgd_max_v = largest(v(xdut.g1), v(xdut.mid))
let ms1_vgb_max_v = largest(v(xdut.g1), 0)
let ms1_vds_max_v = largest(v(xdut.mid), v(vin))
let ms1_vdb_max_v = largest(v(xdut.mid), 0)
let ms1_vsb_max_v = largest(v(vin), 0)

* ms2: vout g mid vss
let ms2_vgs_max_v = largest(v(xdut.g), v(xdut.mid))
let ms2_vgd_max_v = largest(v(xdut.g), v(top))
let ms2_vgb_max_v = largest(v(xdut.g), 0)
let ms2_vds_max_v = largest(v(top), v(xdut.mid))
let ms2_vdb_max_v = largest(v(top), 0)
let ms2_vsb_max_v = largest(v(xdut.mid), 0)

* mmid: mid se vcm vss
let mmid_vgs_max_v = largest(v(xdut.se), v(vcm))
let mmid_vgd_max_v = largest(v(xdut.se), v(xdut.mid))
let mmid_vgb_max_v = largest(v(xdut.se), 0)
let mmid_vds_max_v = largest(v(xdut.mid), v(vcm))
let mmid_vdb_max_v = largest(v(xdut.mid), 0)
let mmid_vsb_max_v = largest(v(vcm), 0)

* largest pair, leaving out what the boosted gate sets: the gate to bulk of the
* inverted Ms1, Ms2, Min and Mp2, and the drain junction of Moffc
let pairs = vector(130)
let pairs[0] = mi1n_vgs_max_v
let pairs[1] = mi1n_vgd_max_v
let pairs[2] = mi1n_vgb_max_v
let pairs[3] = mi1n_vds_max_v
let pairs[4] = mi1n_vdb_max_v
let pairs[5] = mi1p_vgs_max_v
let pairs[6] = mi1p_vgd_max_v
let pairs[7] = mi1p_vgb_max_v
let pairs[8] = mi1p_vds_max_v
let pairs[9] = mi1p_vdb_max_v
let pairs[10] = mi2n_vgs_max_v
let pairs[11] = mi2n_vgd_max_v
let pairs[12] = mi2n_vgb_max_v
let pairs[13] = mi2n_vds_max_v
let pairs[14] = mi2n_vdb_max_v
let pairs[15] = mi2n_vsb_max_v
let pairs[16] = mi2p_vgs_max_v
let pairs[17] = mi2p_vgd_max_v
let pairs[18] = mi2p_vgb_max_v
let pairs[19] = mi2p_vds_max_v
let pairs[20] = mi2p_vdb_max_v
let pairs[21] = mi3n_vgs_max_v
let pairs[22] = mi3n_vgd_max_v
let pairs[23] = mi3n_vgb_max_v
let pairs[24] = mi3n_vds_max_v
let pairs[25] = mi3n_vdb_max_v
let pairs[26] = mi3p_vgs_max_v
let pairs[27] = mi3p_vgd_max_v
let pairs[28] = mi3p_vgb_max_v
let pairs[29] = mi3p_vds_max_v
let pairs[30] = mi3p_vdb_max_v
let pairs[31] = mi4n_vgs_max_v
let pairs[32] = mi4n_vgd_max_v
let pairs[33] = mi4n_vgb_max_v
let pairs[34] = mi4n_vds_max_v
let pairs[35] = mi4n_vdb_max_v
let pairs[36] = mi4n_vsb_max_v
let pairs[37] = mi4p_vgs_max_v
let pairs[38] = mi4p_vgd_max_v
let pairs[39] = mi4p_vgb_max_v
let pairs[40] = mi4p_vds_max_v
let pairs[41] = mi4p_vdb_max_v
let pairs[42] = mi5n_vgs_max_v
let pairs[43] = mi5n_vgd_max_v
let pairs[44] = mi5n_vgb_max_v
let pairs[45] = mi5n_vds_max_v
let pairs[46] = mi5n_vdb_max_v
let pairs[47] = mi5p_vgs_max_v
let pairs[48] = mi5p_vgd_max_v
let pairs[49] = mi5p_vgb_max_v
let pairs[50] = mi5p_vds_max_v
let pairs[51] = mi5p_vdb_max_v
let pairs[52] = mi6n_vgs_max_v
let pairs[53] = mi6n_vgd_max_v
let pairs[54] = mi6n_vgb_max_v
let pairs[55] = mi6n_vds_max_v
let pairs[56] = mi6n_vdb_max_v
let pairs[57] = mi6p_vgs_max_v
let pairs[58] = mi6p_vgd_max_v
let pairs[59] = mi6p_vgb_max_v
let pairs[60] = mi6p_vds_max_v
let pairs[61] = mi6p_vdb_max_v
let pairs[62] = mq_vgs_max_v
let pairs[63] = mq_vgd_max_v
let pairs[64] = mq_vgb_max_v
let pairs[65] = mq_vds_max_v
let pairs[66] = mq_vdb_max_v
let pairs[67] = mchg_vgs_max_v
let pairs[68] = mchg_vgd_max_v
let pairs[69] = mchg_vgb_max_v
let pairs[70] = mchg_vds_max_v
let pairs[71] = mchg_vdb_max_v
let pairs[72] = mcbb_vgs_max_v
let pairs[73] = mcbb_vgd_max_v
let pairs[74] = mcbb_vgb_max_v
let pairs[75] = mcbb_vds_max_v
let pairs[76] = mcbb_vdb_max_v
let pairs[77] = mtop_vgs_max_v
let pairs[78] = mtop_vgd_max_v
let pairs[79] = mtop_vgb_max_v
let pairs[80] = mtop_vds_max_v
let pairs[81] = mtop_vdb_max_v
let pairs[82] = mpu_vgs_max_v
let pairs[83] = mpu_vgd_max_v
let pairs[84] = mpu_vgb_max_v
let pairs[85] = mpu_vds_max_v
let pairs[86] = mpu_vdb_max_v
let pairs[87] = mp1c_vgs_max_v
let pairs[88] = mp1c_vgd_max_v
let pairs[89] = mp1c_vgb_max_v
let pairs[90] = mp1c_vds_max_v
let pairs[91] = mp1c_vdb_max_v
let pairs[92] = mp1c_vsb_max_v
let pairs[93] = mp1_vgs_max_v
let pairs[94] = mp1_vgd_max_v
let pairs[95] = mp1_vgb_max_v
let pairs[96] = mp1_vds_max_v
let pairs[97] = mp1_vdb_max_v
let pairs[98] = mp1_vsb_max_v
let pairs[99] = mp2_vgs_max_v
let pairs[100] = mp2_vgd_max_v
let pairs[101] = mp2_vds_max_v
let pairs[102] = mp2_vdb_max_v
let pairs[103] = mp2_vsb_max_v
let pairs[104] = min_vgs_max_v
let pairs[105] = min_vgd_max_v
let pairs[106] = min_vds_max_v
let pairs[107] = min_vdb_max_v
let pairs[108] = min_vsb_max_v
let pairs[109] = moffc_vgs_max_v
let pairs[110] = moffc_vgd_max_v
let pairs[111] = moffc_vgb_max_v
let pairs[112] = moffc_vds_max_v
let pairs[113] = moffc_vsb_max_v
let pairs[114] = ms1_vgs_max_v
let pairs[115] = ms1_vgd_max_v
let pairs[116] = ms1_vds_max_v
let pairs[117] = ms1_vdb_max_v
let pairs[118] = ms1_vsb_max_v
let pairs[119] = ms2_vgs_max_v
let pairs[120] = ms2_vgd_max_v
let pairs[121] = ms2_vds_max_v
let pairs[122] = ms2_vdb_max_v
let pairs[123] = ms2_vsb_max_v
let pairs[124] = mmid_vgs_max_v
let pairs[125] = mmid_vgd_max_v
let pairs[126] = mmid_vgb_max_v
let pairs[127] = mmid_vds_max_v
let pairs[128] = mmid_vdb_max_v
let pairs[129] = mmid_vsb_max_v
let stress_max_v = vecmax(pairs)

* moffc while it conducts (vgs above 0.35 V)
let moffc_on = (v(vdd) - v(xdut.sd)) gt 0.35
let moffc_vds_on_max_v = vecmax(abs(v(xdut.g) - v(xdut.sd)) * moffc_on)
* mi2n while it conducts (vgs above 0.35 V)
let mi2n_on = (v(xdut.sb) - v(xdut.q)) gt 0.35
let mi2n_vds_on_max_v = vecmax(abs(v(xdut.sd) - v(xdut.q)) * mi2n_on)
* mq while it conducts (vgs above 0.35 V)
let mq_on = (v(xdut.sf) - 0) gt 0.35
let mq_vds_on_max_v = vecmax(abs(v(xdut.q) - 0) * mq_on)
let pulldown = vector(3)
let pulldown[0] = moffc_vds_on_max_v
let pulldown[1] = mi2n_vds_on_max_v
let pulldown[2] = mq_vds_on_max_v
let pulldown_vds_on_max_v = vecmax(pulldown)

echo "mi1n_vgs_max_v = $&mi1n_vgs_max_v"
echo "mi1n_vgd_max_v = $&mi1n_vgd_max_v"
echo "mi1n_vgb_max_v = $&mi1n_vgb_max_v"
echo "mi1n_vds_max_v = $&mi1n_vds_max_v"
echo "mi1n_vdb_max_v = $&mi1n_vdb_max_v"
echo "mi1p_vgs_max_v = $&mi1p_vgs_max_v"
echo "mi1p_vgd_max_v = $&mi1p_vgd_max_v"
echo "mi1p_vgb_max_v = $&mi1p_vgb_max_v"
echo "mi1p_vds_max_v = $&mi1p_vds_max_v"
echo "mi1p_vdb_max_v = $&mi1p_vdb_max_v"
echo "mi2n_vgs_max_v = $&mi2n_vgs_max_v"
echo "mi2n_vgd_max_v = $&mi2n_vgd_max_v"
echo "mi2n_vgb_max_v = $&mi2n_vgb_max_v"
echo "mi2n_vds_max_v = $&mi2n_vds_max_v"
echo "mi2n_vdb_max_v = $&mi2n_vdb_max_v"
echo "mi2n_vsb_max_v = $&mi2n_vsb_max_v"
echo "mi2p_vgs_max_v = $&mi2p_vgs_max_v"
echo "mi2p_vgd_max_v = $&mi2p_vgd_max_v"
echo "mi2p_vgb_max_v = $&mi2p_vgb_max_v"
echo "mi2p_vds_max_v = $&mi2p_vds_max_v"
echo "mi2p_vdb_max_v = $&mi2p_vdb_max_v"
echo "mi3n_vgs_max_v = $&mi3n_vgs_max_v"
echo "mi3n_vgd_max_v = $&mi3n_vgd_max_v"
echo "mi3n_vgb_max_v = $&mi3n_vgb_max_v"
echo "mi3n_vds_max_v = $&mi3n_vds_max_v"
echo "mi3n_vdb_max_v = $&mi3n_vdb_max_v"
echo "mi3p_vgs_max_v = $&mi3p_vgs_max_v"
echo "mi3p_vgd_max_v = $&mi3p_vgd_max_v"
echo "mi3p_vgb_max_v = $&mi3p_vgb_max_v"
echo "mi3p_vds_max_v = $&mi3p_vds_max_v"
echo "mi3p_vdb_max_v = $&mi3p_vdb_max_v"
echo "mi4n_vgs_max_v = $&mi4n_vgs_max_v"
echo "mi4n_vgd_max_v = $&mi4n_vgd_max_v"
echo "mi4n_vgb_max_v = $&mi4n_vgb_max_v"
echo "mi4n_vds_max_v = $&mi4n_vds_max_v"
echo "mi4n_vdb_max_v = $&mi4n_vdb_max_v"
echo "mi4n_vsb_max_v = $&mi4n_vsb_max_v"
echo "mi4p_vgs_max_v = $&mi4p_vgs_max_v"
echo "mi4p_vgd_max_v = $&mi4p_vgd_max_v"
echo "mi4p_vgb_max_v = $&mi4p_vgb_max_v"
echo "mi4p_vds_max_v = $&mi4p_vds_max_v"
echo "mi4p_vdb_max_v = $&mi4p_vdb_max_v"
echo "mi5n_vgs_max_v = $&mi5n_vgs_max_v"
echo "mi5n_vgd_max_v = $&mi5n_vgd_max_v"
echo "mi5n_vgb_max_v = $&mi5n_vgb_max_v"
echo "mi5n_vds_max_v = $&mi5n_vds_max_v"
echo "mi5n_vdb_max_v = $&mi5n_vdb_max_v"
echo "mi5p_vgs_max_v = $&mi5p_vgs_max_v"
echo "mi5p_vgd_max_v = $&mi5p_vgd_max_v"
echo "mi5p_vgb_max_v = $&mi5p_vgb_max_v"
echo "mi5p_vds_max_v = $&mi5p_vds_max_v"
echo "mi5p_vdb_max_v = $&mi5p_vdb_max_v"
echo "mi6n_vgs_max_v = $&mi6n_vgs_max_v"
echo "mi6n_vgd_max_v = $&mi6n_vgd_max_v"
echo "mi6n_vgb_max_v = $&mi6n_vgb_max_v"
echo "mi6n_vds_max_v = $&mi6n_vds_max_v"
echo "mi6n_vdb_max_v = $&mi6n_vdb_max_v"
echo "mi6p_vgs_max_v = $&mi6p_vgs_max_v"
echo "mi6p_vgd_max_v = $&mi6p_vgd_max_v"
echo "mi6p_vgb_max_v = $&mi6p_vgb_max_v"
echo "mi6p_vds_max_v = $&mi6p_vds_max_v"
echo "mi6p_vdb_max_v = $&mi6p_vdb_max_v"
echo "mq_vgs_max_v = $&mq_vgs_max_v"
echo "mq_vgd_max_v = $&mq_vgd_max_v"
echo "mq_vgb_max_v = $&mq_vgb_max_v"
echo "mq_vds_max_v = $&mq_vds_max_v"
echo "mq_vdb_max_v = $&mq_vdb_max_v"
echo "mchg_vgs_max_v = $&mchg_vgs_max_v"
echo "mchg_vgd_max_v = $&mchg_vgd_max_v"
echo "mchg_vgb_max_v = $&mchg_vgb_max_v"
echo "mchg_vds_max_v = $&mchg_vds_max_v"
echo "mchg_vdb_max_v = $&mchg_vdb_max_v"
echo "mcbb_vgs_max_v = $&mcbb_vgs_max_v"
echo "mcbb_vgd_max_v = $&mcbb_vgd_max_v"
echo "mcbb_vgb_max_v = $&mcbb_vgb_max_v"
echo "mcbb_vds_max_v = $&mcbb_vds_max_v"
echo "mcbb_vdb_max_v = $&mcbb_vdb_max_v"
echo "mtop_vgs_max_v = $&mtop_vgs_max_v"
echo "mtop_vgd_max_v = $&mtop_vgd_max_v"
echo "mtop_vgb_max_v = $&mtop_vgb_max_v"
echo "mtop_vds_max_v = $&mtop_vds_max_v"
echo "mtop_vdb_max_v = $&mtop_vdb_max_v"
echo "mpu_vgs_max_v = $&mpu_vgs_max_v"
echo "mpu_vgd_max_v = $&mpu_vgd_max_v"
echo "mpu_vgb_max_v = $&mpu_vgb_max_v"
echo "mpu_vds_max_v = $&mpu_vds_max_v"
echo "mpu_vdb_max_v = $&mpu_vdb_max_v"
echo "mp1c_vgs_max_v = $&mp1c_vgs_max_v"
echo "mp1c_vgd_max_v = $&mp1c_vgd_max_v"
echo "mp1c_vgb_max_v = $&mp1c_vgb_max_v"
echo "mp1c_vds_max_v = $&mp1c_vds_max_v"
echo "mp1c_vdb_max_v = $&mp1c_vdb_max_v"
echo "mp1c_vsb_max_v = $&mp1c_vsb_max_v"
echo "mp1_vgs_max_v = $&mp1_vgs_max_v"
echo "mp1_vgd_max_v = $&mp1_vgd_max_v"
echo "mp1_vgb_max_v = $&mp1_vgb_max_v"
echo "mp1_vds_max_v = $&mp1_vds_max_v"
echo "mp1_vdb_max_v = $&mp1_vdb_max_v"
echo "mp1_vsb_max_v = $&mp1_vsb_max_v"
echo "mp2_vgs_max_v = $&mp2_vgs_max_v"
echo "mp2_vgd_max_v = $&mp2_vgd_max_v"
echo "mp2_vgb_max_v = $&mp2_vgb_max_v"
echo "mp2_vds_max_v = $&mp2_vds_max_v"
echo "mp2_vdb_max_v = $&mp2_vdb_max_v"
echo "mp2_vsb_max_v = $&mp2_vsb_max_v"
echo "min_vgs_max_v = $&min_vgs_max_v"
echo "min_vgd_max_v = $&min_vgd_max_v"
echo "min_vgb_max_v = $&min_vgb_max_v"
echo "min_vds_max_v = $&min_vds_max_v"
echo "min_vdb_max_v = $&min_vdb_max_v"
echo "min_vsb_max_v = $&min_vsb_max_v"
echo "moffc_vgs_max_v = $&moffc_vgs_max_v"
echo "moffc_vgd_max_v = $&moffc_vgd_max_v"
echo "moffc_vgb_max_v = $&moffc_vgb_max_v"
echo "moffc_vds_max_v = $&moffc_vds_max_v"
echo "moffc_vdb_max_v = $&moffc_vdb_max_v"
echo "moffc_vsb_max_v = $&moffc_vsb_max_v"
echo "ms1_vgs_max_v = $&ms1_vgs_max_v"
echo "ms1_vgd_max_v = $&ms1_vgd_max_v"
echo "ms1_vgb_max_v = $&ms1_vgb_max_v"
echo "ms1_vds_max_v = $&ms1_vds_max_v"
echo "ms1_vdb_max_v = $&ms1_vdb_max_v"
echo "ms1_vsb_max_v = $&ms1_vsb_max_v"
echo "ms2_vgs_max_v = $&ms2_vgs_max_v"
echo "ms2_vgd_max_v = $&ms2_vgd_max_v"
echo "ms2_vgb_max_v = $&ms2_vgb_max_v"
echo "ms2_vds_max_v = $&ms2_vds_max_v"
echo "ms2_vdb_max_v = $&ms2_vdb_max_v"
echo "ms2_vsb_max_v = $&ms2_vsb_max_v"
echo "mmid_vgs_max_v = $&mmid_vgs_max_v"
echo "mmid_vgd_max_v = $&mmid_vgd_max_v"
echo "mmid_vgb_max_v = $&mmid_vgb_max_v"
echo "mmid_vds_max_v = $&mmid_vds_max_v"
echo "mmid_vdb_max_v = $&mmid_vdb_max_v"
echo "mmid_vsb_max_v = $&mmid_vsb_max_v"
echo "moffc_vds_on_max_v = $&moffc_vds_on_max_v"
echo "mi2n_vds_on_max_v = $&mi2n_vds_on_max_v"
echo "mq_vds_on_max_v = $&mq_vds_on_max_v"
echo "pulldown_vds_on_max_v = $&pulldown_vds_on_max_v"
echo "stress_max_v = $&stress_max_v"
* end of the measures typed out by benches/gen_switch_stress.py
.endc

.end
