* dac_driver: one side's bottom-plate drivers for the capacitor DAC

* Three-level bit driver (VREF, VCM, ground) with local break-before-make.
* Each switch's enable waits for the other switches' gates, read through sense inverters
* whose thresholds are skewed so that a gate only reads as off once it has nearly reached its rail.
* The VCM gate is sized at ss_cold over VCM = 0.50 to 0.65 V. With Wp = 2 Wn the pair is
* worst at 0.60 V, where neither device has more than 0.2 V of overdrive.
.subckt dac_bit_driver up dn plate vref vcm vdd vss
+ wcmn=16u ngcmn=4 wcmp=32u ngcmp=8 wref=6u wss=1.5u wdrv=2u cgate=4f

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

* input inverters
* delay table ss_cold: 42 ps into 5 fF at Wn 1 um; the logic runs at 0.3 um on 1 to 3 fF nodes
XMupn up_n up vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMupp up_n up vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdnn dn_n dn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdnp dn_n dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* VREF enable: NOR of up_n, VCM sense, ground sense
* three PMOS in series at 1 um pull up like one 0.33 um device
XMren1 ref_en up_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMren2 ref_en vcm_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMren3 ref_en vss_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrep1 ref_s1 up_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrep2 ref_s2 vcm_on ref_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrep3 ref_en vss_on ref_s2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VREF gate driver
* the largest VREF switch (6 um) is about 5 fF with Miller, 55 ps at ss_cold from the delay table
XMrgn ref_gate ref_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrgp ref_gate ref_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VREF sense, threshold skewed high
* The weak NMOS lets ref_on fall only once ref_gate is near VDD, when the VREF PMOS is off.
XMron ref_on ref_gate vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrop ref_on ref_gate vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ground gate: NOR of dn_n, VCM sense, VREF sense
* drives the ground NMOS (at most 1.5 um, under 1 fF) directly
XMsen1 vss_gate dn_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsen2 vss_gate vcm_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsen3 vss_gate ref_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsep1 vss_s1 dn_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsep2 vss_s2 vcm_on vss_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsep3 vss_gate ref_on vss_s2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ground sense, threshold skewed low
XMsin vss_off vss_gate vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMsip vss_off vss_gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMson vss_on vss_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsop vss_on vss_off vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* VCM enable: NOR of up, dn, VREF sense, ground sense
* four PMOS in series at 1.2 um pull up like one 0.3 um device, as strong as one NMOS
XMcen1 vcm_en up vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcen2 vcm_en dn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcen3 vcm_en ref_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcen4 vcm_en vss_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcep1 vcm_s1 up vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMcep2 vcm_s2 dn vcm_s1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMcep3 vcm_s3 ref_on vcm_s2 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMcep4 vcm_en vss_on vcm_s3 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* VCM gate drivers, PMOS gate first
* The NMOS gate switches one stage after the PMOS gate, so it is the last to fall
* and the only one the sense needs to watch.
* wdrv follows the gate load: b7 has 58 fF on the NMOS gate (Cgg 3.6 fF/um at L 0.5u),
* and the delay table gives 154 ps into 50 fF at Wn 1 um, so b7 takes Wn 2 um.
XMcpn vcm_gate_p vcm_en vss vss sg13_lv_nmos w={wdrv} l=0.13u as={wdrv*0.34u} ad={wdrv*0.34u} ps={2*(wdrv+0.34u)} pd={2*(wdrv+0.34u)}
XMcpp vcm_gate_p vcm_en vdd vdd sg13_lv_pmos w={2*wdrv} l=0.13u as={2*wdrv*0.34u} ad={2*wdrv*0.34u} ps={2*(2*wdrv+0.34u)} pd={2*(2*wdrv+0.34u)}
XMcnn vcm_gate_n vcm_gate_p vss vss sg13_lv_nmos w={wdrv} l=0.13u as={wdrv*0.34u} ad={wdrv*0.34u} ps={2*(wdrv+0.34u)} pd={2*(wdrv+0.34u)}
XMcnp vcm_gate_n vcm_gate_p vdd vdd sg13_lv_pmos w={2*wdrv} l=0.13u as={2*wdrv*0.34u} ad={2*wdrv*0.34u} ps={2*(2*wdrv+0.34u)} pd={2*(2*wdrv+0.34u)}

* VCM sense, threshold skewed low
XMcin vcm_off vcm_gate_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcip vcm_off vcm_gate_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcon vcm_on vcm_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcop vcm_on vcm_off vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* switches
XMref plate ref_gate vref vdd sg13_lv_pmos w={wref} l=0.13u as={wref*0.34u} ad={wref*0.34u} ps={2*(wref+0.34u)} pd={2*(wref+0.34u)}
XMss plate vss_gate vss vss sg13_lv_nmos w={wss} l=0.13u as={wss*0.34u} ad={wss*0.34u} ps={2*(wss+0.34u)} pd={2*(wss+0.34u)}
XMcmn plate vcm_gate_n vcm vss sg13_lv_nmos w={wcmn} l=0.5u ng={ngcmn} as={asn} ad={adn} ps={psn} pd={pdn}
XMcmp plate vcm_gate_p vcm vdd sg13_lv_pmos w={wcmp} l=0.18u ng={ngcmp} as={asp} ad={adp} ps={psp} pd={pdp}

* wire loads: 5 um of Metal1 per logic net, the gate straps over the fingers per cgate
XCwupn up_n vss cparasitic c=0.5f
XCwdnn dn_n vss cparasitic c=0.5f
XCwren ref_en vss cparasitic c=0.5f
XCwron ref_on vss cparasitic c=0.5f
XCwcen vcm_en vss cparasitic c=0.5f
XCwsof vss_off vss cparasitic c=0.5f
XCwson vss_on vss cparasitic c=0.5f
XCwcof vcm_off vss cparasitic c=0.5f
XCwcon vcm_on vss cparasitic c=0.5f
XCwrg ref_gate vss cparasitic c=1f
XCwsg vss_gate vss cparasitic c=1f
XCwcgp vcm_gate_p vss cparasitic c={cgate}
XCwcgn vcm_gate_n vss cparasitic c={cgate}
.ends dac_bit_driver

* Two-level MSB driver (VREF, ground) with break-before-make.
.subckt dac_msb_driver msb plate vref vdd vss

* input inverter, as in the bit drivers: delay table ss_cold, 42 ps into 5 fF at Wn 1 um;
* msb_n drives two gates of at most 1 um, so 0.3 um NMOS and 0.6 um PMOS serve
XMmsn msb_n msb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmsp msb_n msb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* VREF enable: NOR of msb_n, ground sense
XMren1 ref_en msb_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMren2 ref_en vss_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrep1 ref_s1 msb_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrep2 ref_en vss_on ref_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VREF gate driver for 12 um of PMOS (about 20 fF with Miller)
* delay table ss_cold: 80 ps into 20 fF at Wn 1 um
XMrgn ref_gate ref_en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrgp ref_gate ref_en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VREF sense, threshold skewed high
XMron ref_on ref_gate vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrop ref_on ref_gate vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ground gate: NOR of msb, VREF sense
XMsen1 vss_gate msb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsen2 vss_gate ref_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsep1 vss_s1 msb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsep2 vss_gate ref_on vss_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ground sense, threshold skewed low
XMsin vss_off vss_gate vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMsip vss_off vss_gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMson vss_on vss_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsop vss_on vss_off vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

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

* wire loads: 5 um of Metal1 per logic net
XCwmsn msb_n vss cparasitic c=0.5f
XCwren ref_en vss cparasitic c=0.5f
XCwsof vss_off vss cparasitic c=0.5f
XCwson vss_on vss cparasitic c=0.5f
XCwron ref_on vss cparasitic c=0.5f
XCwrg ref_gate vss cparasitic c=1f
XCwsg vss_gate vss cparasitic c=1f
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

* b7, 128 units, 1.11 pF: VCM 944 ohm (tau 1.05 ns), VREF 480 ohm, ground 567 ohm
Xbit7 up8 dn8 b7 vref vcm vdd vss dac_bit_driver
+ wcmn=16u ngcmn=4 wcmp=32u ngcmp=8 wref=6u wss=1.5u wdrv=2u cgate=4f
* b6, 64 units, 0.65 pF: VCM 1.5 kohm (tau 0.98 ns)
Xbit6 up7 dn7 b6 vref vcm vdd vss dac_bit_driver
+ wcmn=10u ngcmn=2 wcmp=20u ngcmp=4 wref=3u wss=0.75u wdrv=1.2u cgate=2f
* b5, 32 units, 0.35 pF: VCM 3.0 kohm (tau 1.05 ns)
Xbit5 up6 dn6 b5 vref vcm vdd vss dac_bit_driver
+ wcmn=5u ngcmn=1 wcmp=10u ngcmp=2 wref=1.5u wss=0.4u wdrv=0.6u cgate=1f
* b4, 16 units, 0.17 pF: VCM 5.0 kohm (tau 0.88 ns)
Xbit4 up5 dn5 b4 vref vcm vdd vss dac_bit_driver
+ wcmn=3u ngcmn=1 wcmp=6u ngcmp=2 wref=0.8u wss=0.3u wdrv=0.4u cgate=1f
* b3, 8 units, 87 fF: VCM 10 kohm (tau 0.88 ns), VREF 7.2 kohm (tau 0.63 ns)
Xbit3 up4 dn4 b3 vref vcm vdd vss dac_bit_driver
+ wcmn=1.5u ngcmn=1 wcmp=3u ngcmp=1 wref=0.4u wss=0.3u wdrv=0.3u cgate=0.5f
* b2, 4 units, 46 fF: VCM 19 kohm (tau 0.87 ns)
Xbit2 up3 dn3 b2 vref vcm vdd vss dac_bit_driver
+ wcmn=0.8u ngcmn=1 wcmp=1.6u ngcmp=1 wref=0.3u wss=0.3u wdrv=0.3u cgate=0.5f
* b1, b0 and term at the floor, 23 and 12 fF: VCM 30 kohm (tau 0.70 and 0.35 ns)
Xbit1 up2 dn2 b1 vref vcm vdd vss dac_bit_driver
+ wcmn=0.5u ngcmn=1 wcmp=1u ngcmp=1 wref=0.3u wss=0.3u wdrv=0.3u cgate=0.5f
Xbit0 up1 dn1 b0 vref vcm vdd vss dac_bit_driver
+ wcmn=0.5u ngcmn=1 wcmp=1u ngcmp=1 wref=0.3u wss=0.3u wdrv=0.3u cgate=0.5f
Xterm up0 dn0 term vref vcm vdd vss dac_bit_driver
+ wcmn=0.5u ngcmn=1 wcmp=1u ngcmp=1 wref=0.3u wss=0.3u wdrv=0.3u cgate=0.5f

* wire loads: 50 um of Metal2 from each driver to the array edge
XCwmsb b_msb vss cparasitic c=5f
XCwb7 b7 vss cparasitic c=5f
XCwb6 b6 vss cparasitic c=5f
XCwb5 b5 vss cparasitic c=5f
XCwb4 b4 vss cparasitic c=5f
XCwb3 b3 vss cparasitic c=5f
XCwb2 b2 vss cparasitic c=5f
XCwb1 b1 vss cparasitic c=5f
XCwb0 b0 vss cparasitic c=5f
XCwterm term vss cparasitic c=5f
.ends dac_driver
