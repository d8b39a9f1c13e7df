* dac_driver: one side's bottom-plate drivers for the capacitor DAC

* drawn by layout/dac_driver.py: the wiring's capacitance comes from its extraction,
* so this netlist holds the devices alone (the schematic for LVS)

* Three-level bit driver (VREF, VCM, ground): VREF when up, ground when dn, VCM when neither.
* Break-before-make comes from skew, not from an interlock. Every gate driver turns its switch
* off through a strong device and on through a weak one, and no switch turns on fewer stages
* after an input edge than the switch it replaces turns off. The ground gate is one stage
* behind the VCM gates, and the VCM PMOS gate one behind the NMOS gate, for that reason.
* The VCM gate is sized at ss_cold over VCM = 0.35 to 0.65 V. With Wp = 2 Wn the pair is
* worst at 0.60 V, where neither device has more than 0.2 V of overdrive.
.subckt dac_bit_driver up dn plate vref vcm vdd vss
+ wcmn=16u ngcmn=4 wcmp=32u ngcmp=8 wref=6u wss=1.5u wdrv=2u won=1u lon=0.13u

* fingered junctions as the kit computes them (outer 0.34 um, shared 0.38 um)
.param fn={wcmn/ngcmn} fp={wcmp/ngcmp}
.param asn={ngcmn==1 ? wcmn*0.34u : fn*(0.68u+(ngcmn-2)*0.19u)}
.param adn={ngcmn==1 ? wcmn*0.34u : fn*0.19u*ngcmn}
.param psn={ngcmn==1 ? 2*(wcmn+0.34u) : 2*(fn*(1+ngcmn/2)+0.68u+(ngcmn-2)*0.19u)}
.param pdn={ngcmn==1 ? 2*(wcmn+0.34u) : (fn+0.38u)*ngcmn}
.param asp={ngcmp==1 ? wcmp*0.34u : fp*(0.68u+(ngcmp-2)*0.19u)}
.param adp={ngcmp==1 ? wcmp*0.34u : fp*0.19u*ngcmp}
.param psp={ngcmp==1 ? 2*(wcmp+0.34u) : 2*(fp*(1+ngcmp/2)+0.68u+(ngcmp-2)*0.19u)}
.param pdp={ngcmp==1 ? 2*(wcmp+0.34u) : (fp+0.38u)*ngcmp}

* VREF gate, off fast and on slow
* The largest VREF switch (6 um) is about 5 fF with Miller: delay table ss_cold, 42 ps into
* 5 fF at Wp 2 um, so 1 um turns it off in about 60 ps. The weak NMOS at L 3u (switch table
* tt, 3.12 kohm.um at L 1.0u, three times that here) is 31 kohm, about 80 ps of RC on the
* smallest gate before VREF - |Vtp| is reached.
XMrgp ref_gate up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrgn ref_gate up vss vss sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dn inverter
* delay table ss_cold: 42 ps into 5 fF at Wn 1 um, one gate of 0.6 um here
XMdnn dn_n dn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdnp dn_n dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ground gate, off fast and on slow
* the ground NMOS is at most 1.5 um, under 1 fF; the weak PMOS (switch table tt, L 1.0u,
* 17 kohm.um at 1.0 V) is 57 kohm
XMsgn vss_gate dn_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMsgp vss_gate dn_n vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* VCM NMOS gate: NOR of up and dn, off through the parallel NMOS, on through the weak pair
* wdrv follows the gate load: b7 has 58 fF on the NMOS gate (Cgg 3.6 fF/um at L 0.5u), and
* the delay table gives 154 ps into 50 fF at Wn 1 um, so b7 takes Wn 2 um to turn off
XMcnn1 vcm_gate_n up vss vss sg13_lv_nmos w={wdrv} l=0.13u as={wdrv*0.34u} ad={wdrv*0.34u} ps={2*(wdrv+0.34u)} pd={2*(wdrv+0.34u)}
XMcnn2 vcm_gate_n dn vss vss sg13_lv_nmos w={wdrv} l=0.13u as={wdrv*0.34u} ad={wdrv*0.34u} ps={2*(wdrv+0.34u)} pd={2*(wdrv+0.34u)}
XMcnp1 cn_s up vdd vdd sg13_lv_pmos w={won} l={lon} as={won*0.34u} ad={won*0.34u} ps={2*(won+0.34u)} pd={2*(won+0.34u)}
XMcnp2 vcm_gate_n dn cn_s vdd sg13_lv_pmos w={won} l={lon} as={won*0.34u} ad={won*0.34u} ps={2*(won+0.34u)} pd={2*(won+0.34u)}

* VCM PMOS gate, off through the strong PMOS, on through the weak NMOS
* The two NMOS followers lift the gate to VDD - Vtn as soon as up or dn rises, one stage
* before the inverter does. With the plate near VCM that already turns the PMOS off, before
* the weak NMOS of the VREF gate or the weak PMOS of the ground gate can turn theirs on.
XMcpf1 vcm_gate_p up vdd vss sg13_lv_nmos w={wdrv} l=0.13u as={wdrv*0.34u} ad={wdrv*0.34u} ps={2*(wdrv+0.34u)} pd={2*(wdrv+0.34u)}
XMcpf2 vcm_gate_p dn vdd vss sg13_lv_nmos w={wdrv} l=0.13u as={wdrv*0.34u} ad={wdrv*0.34u} ps={2*(wdrv+0.34u)} pd={2*(wdrv+0.34u)}
XMcpp vcm_gate_p vcm_gate_n vdd vdd sg13_lv_pmos w={2*wdrv} l=0.13u as={2*wdrv*0.34u} ad={2*wdrv*0.34u} ps={2*(2*wdrv+0.34u)} pd={2*(2*wdrv+0.34u)}
XMcpn vcm_gate_p vcm_gate_n vss vss sg13_lv_nmos w={won} l={lon} as={won*0.34u} ad={won*0.34u} ps={2*(won+0.34u)} pd={2*(won+0.34u)}

* switches
XMref plate ref_gate vref vdd sg13_lv_pmos w={wref} l=0.13u as={wref*0.34u} ad={wref*0.34u} ps={2*(wref+0.34u)} pd={2*(wref+0.34u)}
XMss plate vss_gate vss vss sg13_lv_nmos w={wss} l=0.13u as={wss*0.34u} ad={wss*0.34u} ps={2*(wss+0.34u)} pd={2*(wss+0.34u)}
XMcmn plate vcm_gate_n vcm vss sg13_lv_nmos w={wcmn} l=0.5u ng={ngcmn} as={asn} ad={adn} ps={psn} pd={pdn}
XMcmp plate vcm_gate_p vcm vdd sg13_lv_pmos w={wcmp} l=0.18u ng={ngcmp} as={asp} ad={adp} ps={psp} pd={pdp}

.ends dac_bit_driver

* Two-level MSB driver (VREF, ground), break-before-make from the same skew.
.subckt dac_msb_driver msb plate vref vdd vss

* VREF gate for 12 um of PMOS (about 20 fF with Miller)
* delay table ss_cold: 80 ps into 20 fF at Wp 2 um turns it off; the weak NMOS (switch
* table tt, L 1.0u, 3.12 kohm.um) at 0.5 um is 6.2 kohm, about 0.1 ns to VREF - |Vtp|
XMrgp ref_gate msb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrgn ref_gate msb vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ground gate for 4 um of NMOS (about 3 fF)
* delay table ss_cold: 42 ps into 5 fF at Wn 1 um turns it off; the weak PMOS (switch table
* tt, L 1.0u, 17 kohm.um at 1.0 V) at 0.3 um is 57 kohm
XMsgn vss_gate msb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsgp vss_gate msb vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* switches on 256 units, 1.35 pF in series with the rest (1.49 pF at cap wcs)
* The VREF PMOS is sized for slew, not resistance. At step 2 on the lower side it lifts the
* MSB plate by a full volt while the rest of the array holds the top plate, and a 6 um device
* spent 3 ns in saturation there at tt.
* switch table ss_cold L 0.13u: pmos 2.88 kohm.um at 1.0 V, 12 um gives 240 ohm
XMref plate ref_gate vref vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* switch table ss_cold L 0.13u: nmos 850 ohm.um at 0 V, 4 um gives 213 ohm
* Both MSB switches are in series with the rest of the array whenever the other bits move,
* so they are sized at half the resistance that the MSB alone would need.
XMss plate vss_gate vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends dac_msb_driver

.subckt dac_driver msb up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ b_msb b7 b6 b5 b4 b3 b2 b1 b0 term vref vcm vdd vss

Xmsb msb b_msb vref vdd vss dac_msb_driver

* Each switch is sized for tau near 1 ns at ss_cold and cap wcs on its group in series with
* the rest of the array, scaled by weight down to a floor of 0.3 um (0.5 um on the VCM NMOS).
* The VREF switches carry 1.5 times that width, because at reset all of them move together
* in series with the MSB ground switch.
* VCM gate, switch table ss_cold at 0.60 V: nmos L 0.5u 40 kohm.um, pmos L 0.18u 48 kohm.um,
* so 15.1 kohm per um of Wn with Wp = 2 Wn. VREF switch: pmos L 0.13u 2.88 kohm.um at 1.0 V.
* Ground switch: nmos L 0.13u 850 ohm.um at 0 V.
* won and lon set the weak pair that turns the VCM NMOS on, about 0.3 to 0.7 ns of RC on its
* gate in every bit so that it comes on well after the other gates are off. Switch table tt,
* pmos at 1.0 V: 2.64, 3.69, 8.96 and 17 kohm.um at L 0.13u, 0.18u, 0.5u and 1.0u, so b7's pair
* of 1 um is 5.3 kohm on 62 fF, and b3's pair of 0.3 um at L 1u is 113 kohm on 6 fF.

* b7, 128 units, 1.11 pF: VCM 944 ohm (tau 1.05 ns), VREF 480 ohm, ground 567 ohm
Xbit7 up8 dn8 b7 vref vcm vdd vss dac_bit_driver
+ wcmn=16u ngcmn=4 wcmp=32u ngcmp=8 wref=6u wss=1.5u wdrv=2u won=1u lon=0.13u
* b6, 64 units, 0.65 pF: VCM 1.5 kohm (tau 0.98 ns)
Xbit6 up7 dn7 b6 vref vcm vdd vss dac_bit_driver
+ wcmn=10u ngcmn=2 wcmp=20u ngcmp=4 wref=3u wss=0.75u wdrv=1.2u won=0.6u lon=0.13u
* b5, 32 units, 0.35 pF: VCM 3.0 kohm (tau 1.05 ns)
Xbit5 up6 dn6 b5 vref vcm vdd vss dac_bit_driver
+ wcmn=5u ngcmn=1 wcmp=10u ngcmp=2 wref=1.5u wss=0.4u wdrv=0.6u won=0.3u lon=0.18u
* b4, 16 units, 0.17 pF: VCM 5.0 kohm (tau 0.88 ns)
Xbit4 up5 dn5 b4 vref vcm vdd vss dac_bit_driver
+ wcmn=3u ngcmn=1 wcmp=6u ngcmp=2 wref=0.8u wss=0.3u wdrv=0.4u won=0.3u lon=0.5u
* b3, 8 units, 87 fF: VCM 10 kohm (tau 0.88 ns), VREF 7.2 kohm (tau 0.63 ns)
Xbit3 up4 dn4 b3 vref vcm vdd vss dac_bit_driver
+ wcmn=1.5u ngcmn=1 wcmp=3u ngcmp=1 wref=0.4u wss=0.3u wdrv=0.3u won=0.3u lon=1u
* b2, 4 units, 46 fF: VCM 19 kohm (tau 0.87 ns)
Xbit2 up3 dn3 b2 vref vcm vdd vss dac_bit_driver
+ wcmn=0.8u ngcmn=1 wcmp=1.6u ngcmp=1 wref=0.3u wss=0.3u wdrv=0.3u won=0.3u lon=1u
* b1, b0 and term at the floor, 23 and 12 fF: VCM 30 kohm (tau 0.70 and 0.35 ns)
Xbit1 up2 dn2 b1 vref vcm vdd vss dac_bit_driver
+ wcmn=0.5u ngcmn=1 wcmp=1u ngcmp=1 wref=0.3u wss=0.3u wdrv=0.3u won=0.3u lon=1u
Xbit0 up1 dn1 b0 vref vcm vdd vss dac_bit_driver
+ wcmn=0.5u ngcmn=1 wcmp=1u ngcmp=1 wref=0.3u wss=0.3u wdrv=0.3u won=0.3u lon=1u
Xterm up0 dn0 term vref vcm vdd vss dac_bit_driver
+ wcmn=0.5u ngcmn=1 wcmp=1u ngcmp=1 wref=0.3u wss=0.3u wdrv=0.3u won=0.3u lon=1u

.ends dac_driver
