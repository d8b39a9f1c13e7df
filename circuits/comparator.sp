* comparator: double-tail dynamic comparator with switched integration capacitance

.subckt comparator inp inn clkc slow outp outn vdd vss

* latch clock
* delay table Wn 1u, Wp 2u, L 0.13u: 30 ps into 5 fF at tt, 42 ps at ss_cold
XMclkn clkb clkc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclkp clkb clkc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first stage
* tail: switch table tt L 0.13u, 699 ohm.um at 0 V, so 175 ohm keeps the common source near vss
XMtail1 tail1 clkc vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pair: gm/ID table ss_cold L 1.0u puts gm/ID 14.8 at Vgs 0.45 V and 3.0 uA/um, so the pair
* still conducts at the lowest common mode, and at tt it starts near 10 uA/um, about 37 uA a
* side. Its offset is almost all threshold mismatch, which falls with the square root of the
* gate area, so each device takes 3.5 um2 (2.9 mV sigma between the two). The input
* capacitance in reset follows the width, and 3.5 um at L 1.0u loads the top plate less than
* the former 7 um at L 0.26u.
XMinp first_p inp tail1 vss sg13_lv_nmos w=3.5u l=1u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XMinn first_n inn tail1 vss sg13_lv_nmos w=3.5u l=1u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
* reset: pmos switch table tt L 0.13u, 2.64 kohm.um at 1.0 V, 5.3 kohm on 19 fF is 100 ps
XMresetp first_p clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMresetn first_n clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* integration capacitors
* The slow switch grounds the far plate and is never placed in series with the first-stage output:
* at ss_cold a series switch sits near threshold while that output falls, and the capacitor would
* not load it. In fast mode the far plates are lifted to vdd during reset, so in evaluation they
* float from a known level and stay above vss.
* 7 x 7 um cap_cmim, 75 fF on a 19 fF node: kT/C noise of the integration drops by 2.2 in slow mode
XCextp first_p plate_p cap_cmim w=7u l=7u
XCextn first_n plate_n cap_cmim w=7u l=7u
* far-plate switch: switch table ss_cold L 0.13u, 850 ohm.um at 0 V, 64 ps with 75 fF
XMgroundp plate_p slow vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgroundn plate_n slow vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* plate lift, minimum size: it only returns 75 fF to vdd during the reset phase of fast mode
XMfast plate_supply slow vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMliftp plate_p clkc plate_supply vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMliftn plate_n clkc plate_supply vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
* The hold devices keep both outputs low until the first stage has fallen a few hundred
* millivolts, so the latch fires only after useful integration. A wider latch tail shortens it.
* latch tail: delay table Wn 1u, Wp 2u, L 0.13u, 30 to 42 ps into 5 fF, which loads the kit
* inverter of the decision latch (about 3 fF)
XMtail2 tail2 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* latch: gm/ID table tt L 0.5u, nmos fT 5.0 GHz at gm/ID 10, slower than L 0.26u but well
* inside the decision time. 2 x 0.5 um halves the threshold mismatch of 1 x 0.26 um.
XMlatchpp outp outn tail2 vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlatchpn outn outp tail2 vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlatchnp outp outn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlatchnn outn outp vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hold: switch table tt L 0.5u, 1.69 kohm.um at 0 V, 845 ohm holds the outputs low in reset
XMholdp outp first_p vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMholdn outn first_n vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends comparator
