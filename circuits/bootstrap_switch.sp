* bootstrap_switch: constant-Vgs bootstrapped NMOS T-switch onto one top plate

.subckt bootstrap_switch vin vout sample vcm vdd vss

* sample inverters
* delay table Wn 1u, Wp 2u, L 0.13u: 38 ps into 10 fF at tt
XMi1n sb sample vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi1p sb sample vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sd sinks the gate discharge: switch table ss_cold L 0.13u, 850 ohm.um at 0 V
XMi2n sd sb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMi2p sd sb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* se rises late on purpose: the midpoint tie and the capacitor reset must wait until
* the gate is down, or they pull on the top plate through the closing switch
* gm/ID table pmos ff_hot L 1.0u, gm/ID 5: 4.96 uA/um, so about 1 ns into 6 fF
XMi3n se sd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3p se sd vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bootstrap capacitor and its charging path
* 1.0 pF against about 100 fF on the gate net keeps Vgs near 0.9 VDD
XCb cbt cbb cap_cmim w=26u l=26u
* pmos switch table ss_cold L 0.13u: 2.88 kohm.um at 1.0 V, 3 ns to refill Cb in hold
XMchg vdd g cbt cbt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch table ss_cold L 0.13u: 850 ohm.um at 0 V, 0.4 ns with Cb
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
* switch table ss_cold L 0.13u: 850 ohm.um at 0 V, gate down in about 0.2 ns
XMoffc g vdd sd vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* series pair and midpoint tie
* switch table ss_cold L 0.13u: 850 ohm.um at 0 V. Body bias and charge sharing take
* it to about 1.4 kohm.um at 1.0 V in, so 18u gives 155 ohm for the pair.
* L 0.13u over 0.18u: gm/ID table ff_hot, gm/ID 20, 0.42 against 0.64 uA/um, so less
* off-current into vcm, and less channel charge for the same resistance
XMs1 mid g vin vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XMs2 vout g mid vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
* switch table ff_hot L 0.13u: 1.76 kohm.um at 0.5 V, under 0.1 mV from the leakage of Ms1
XMmid mid se vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads, Metal2 at 0.1 fF/um
* gate net 80 um
XCwg g vss cparasitic c=8f
* capacitor plates 40 um each
XCwcbt cbt vss cparasitic c=4f
XCwcbb cbb vss cparasitic c=4f
* midpoint 30 um
XCwmid mid vss cparasitic c=3f
* local nets 20 um
XCwp p vss cparasitic c=2f
XCwsb sb vss cparasitic c=2f
XCwsd sd vss cparasitic c=2f
XCwse se vss cparasitic c=2f
.ends bootstrap_switch
