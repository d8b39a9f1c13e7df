* bootstrap_switch: constant-Vgs bootstrapped NMOS T-switch onto one top plate

.subckt bootstrap_switch vin vout sample vcm vdd vss

* sample inverters
XMi1n sb sample vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi1p sb sample vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi2n sd sb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi2p sd sb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi3n se sd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3p se sd vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bootstrap capacitor and its charging path
XCb cbt cbb cap_cmim w=26u l=26u
XMchg vdd g cbt cbt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcbb cbb sb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate drive
XMtop g p cbt cbt sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpu p g cbt cbt sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1 p sample cbb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp2 p g cbb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMin cbb g vin vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMoffc g vdd sd vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* series pair and midpoint tie
XMs1 mid g vin vss sg13_lv_nmos w=24u l=0.18u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMs2 vout g mid vss sg13_lv_nmos w=24u l=0.18u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMmid mid se vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
XCwg g vss cparasitic c=8f
XCwcbt cbt vss cparasitic c=4f
XCwcbb cbb vss cparasitic c=4f
XCwp p vss cparasitic c=2f
XCwmid mid vss cparasitic c=3f
XCwsb sb vss cparasitic c=2f
XCwsd sd vss cparasitic c=2f
XCwse se vss cparasitic c=2f
.ends bootstrap_switch
