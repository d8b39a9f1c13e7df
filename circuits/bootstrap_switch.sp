* bootstrap_switch: constant-Vgs bootstrapped NMOS T-switch onto one top plate

.subckt bootstrap_switch vin vout sample vcm vdd vss

* sample inverters
* delay table Wn 1u, Wp 2u, L 0.13u: 38 ps into 10 fF at tt
XMi1n sb sample vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi1p sb sample vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* switch table ss_cold L 0.13u: 850 ohm.um at 0 V, 106 ohm, 212 ohm in series with Mq
XMi2n sd sb q vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* pmos switch table ss_cold L 0.13u: 2.88 kohm.um at 1.0 V, sd up in about 50 ps
XMi2p sd sb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* se rises late on purpose: the midpoint tie and the capacitor reset must wait until
* the gate is down, or they pull on the top plate through the closing switch
* gm/ID table pmos ff_hot L 1.0u, gm/ID 5: 4.96 uA/um, so about 1 ns into 6 fF
XMi3n se sd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3p se sd vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sd's rise at the start of track couples into se, which only the weak Mi3p holds, and with q
* still below ground that put 1.66 V on Mi4n's gate at ss, 1.32 V, -40 C. 19 fF against about
* 10 fF of gates halves the step, and se then reaches VDD/2 1.3 ns after the edge at ff_hot.
XCse se vss cap_cmim w=3.5u l=3.5u

* gate held below ground in hold
* With the top plate near 0 V, Ms2 at Vgs 0 leaks 5 nA/um from the midpoint at 125 C
* (gm/ID table ff_hot L 0.13u, gm/ID 20: 0.42 uA/um at 0.22 V). Once the gate is down,
* Mq lets go of q and the falling sh pulls q, sd and the gate to about -0.12 V, where
* the same table gives 0.5 nA/um. q then floats, so every PMOS that leaks into it is small.
* sf swings down to q, not vss, so that Mq stays off with q below ground
* delay table Wn 1u, L 0.13u: 38 ps into 10 fF at tt
XMi4n sf se q vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pmos switch table ss_cold L 0.13u: 2.88 kohm.um at 1.0 V, sf up in 0.1 ns in track
XMi4p sf se vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
* two more stages, so that q is kicked only after Mq is off
* delay table Wn 1u, L 0.13u at a third of the width: about 0.1 ns each at ss_cold
XMi5n si sf vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMi5p si sf vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMi6n sh si vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi6p sh si vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch table ss_cold L 0.13u: 850 ohm.um at 0 V, 106 ohm, as strong as Mi2n
XMq q sf vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 0.18 pF into 1.0 pF and about 0.15 pF on q, sd and the gate: a kick of 0.12 VDD
XCk sh q cap_cmim w=11u l=11u
* holds the kick against about 70 nA of PMOS leakage at ff_hot, 0.1 V/us
XCres q vss cap_cmim w=26u l=26u

* bootstrap capacitor and its charging path
* 1.33 pF against about 100 fF on the gate net keeps Vgs near 0.92 VDD
XCb cbt cbb cap_cmim w=30u l=30u
* pmos switch table ss_cold L 0.13u: 2.88 kohm.um at 1.0 V, 3 ns to refill Cb in hold
XMchg vdd g cbt cbt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch table ss_cold L 0.13u: 850 ohm.um at 0 V, 0.5 ns with Cb
XMcbb cbb se vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate drive
* The kick from sb turns Mtop off before the gate is pulled down. Without it, Mtop
* fights the pull-down and Cb draws the difference from vin through Min. At tt
* that adds 4 mV to the injected error, and makes it depend on the input.
* 19 fF against about 6 fF on p lifts p to within 0.2 V of cbt
XCkick sb p cap_cmim w=3.5u l=3.5u
* pmos switch table ss_cold L 0.13u: 2.88 kohm.um at 1.0 V, 0.7 kohm charges the gate in 50 ps
XMtop g p cbt cbt sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* kept weak so that Mp1 wins at the start of track
* pmos switch table ss_cold L 0.26u: 4.68 kohm.um at 1.0 V
XMpu p g cbt cbt sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the cascode keeps the kicked p off the gate of Mp1
* switch table ss_cold L 0.13u: 850 ohm.um at 0 V
XMp1c p vdd pc vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1 pc sample cbb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds p at cbb above VDD - Vth, slow enough not to undo the kick
* gm/ID table ss_cold L 1.0u, gm/ID 5: 34 uA/um
XMp2 p g cbb vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch table ss_cold L 0.13u: 850 ohm.um at 0 V, 0.2 kohm into the gate load
XMin cbb g vin vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gate pull-down, cascoded so that no oxide sees vin + VDD
* While the gate is still boosted, Moffc follows with sd near VDD - Vth, so its drain-source
* voltage is the gate less that. At L 0.26u the threshold is about 90 mV lower at ss_cold
* (gm/ID table ss_cold, gm/ID 15: 0.53 V at L 0.26u, 0.62 V at 0.13u), which holds that
* voltage under 1.6 V at ss, 1.32 V, -40 C. The longer device slows the gate's fall at low
* inputs, where the input dip sets the pedestal, and the wide Mi2n and Mq make up for it.
* switch table ss_cold L 0.26u: 989 ohm.um at 0 V, 62 ohm, gate below 0.1 V in 0.3 ns at ff_hot
XMoffc g vdd sd vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* series pair and midpoint tie
* Ms2 alone loads the top plate in hold, at about 0.66 fF per um of width, so it is
* the narrow one. Body bias and charge sharing take the switch table's 850 ohm.um
* (ss_cold L 0.13u, 0 V) to about 1.4 kohm.um at 1.0 V in: 47 ohm for Ms1, 140 for Ms2.
* L 0.13u: the gm/ID table at ff_hot, gm/ID 20, gives 0.42 uA/um against 0.64 at
* 0.18u, so less off-current and less channel charge for the same resistance.
* Ms1 turns off about 0.1 ns after Ms2, so its larger channel charge goes to the
* midpoint and the input rather than the top plate (rppd 260 ohm/sq: 3 kohm
* against about 35 fF of gate).
XRg1 g g1 vss rppd w=0.5u l=5.5u
XMs1 mid g1 vin vss sg13_lv_nmos w=30u l=0.13u ng=4 as=7.95p ad=5.70p ps=47.12u pd=31.52u
XMs2 vout g mid vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.40p ad=1.90p ps=21.36u pd=10.76u
* switch table ff_hot L 0.13u: 1.76 kohm.um at 0.5 V, under 0.1 mV from the leakage of Ms1
XMmid mid se vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bootstrap_switch
