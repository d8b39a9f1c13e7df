* comparator: double-tail dynamic comparator with a switched integration capacitance

.subckt comparator inp inn clkc slow outp outn vdd vss
.param wpair=8u wtail=4u cext=7u whold=2u wlatchp=1u wtail2=1u

* clock inverter for the latch tail
XMclkn clkb clkc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclkp clkb clkc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first stage: input pair integrating on first_p and first_n
XMtail1 tail1 clkc vss vss sg13_lv_nmos w={wtail} l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMinp first_p inp tail1 vss sg13_lv_nmos w={wpair} l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMinn first_n inn tail1 vss sg13_lv_nmos w={wpair} l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMresp first_p clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMresn first_n clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slow mode: far plates to vss; fast mode: far plates float in evaluation and return to vdd in reset
XCextp first_p plate_p cap_cmim w={cext} l={cext}
XCextn first_n plate_n cap_cmim w={cext} l={cext}
XMgndp plate_p slow vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgndn plate_n slow vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfast plate_supply slow vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMliftp plate_p clkc plate_supply vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMliftn plate_n clkc plate_supply vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage: latch released as first_p and first_n fall
XMtail2 tail2 clkb vdd vdd sg13_lv_pmos w={wtail2} l=0.13u
XMlatchpp outp outn tail2 vdd sg13_lv_pmos w={wlatchp} l=0.13u
XMlatchpn outn outp tail2 vdd sg13_lv_pmos w={wlatchp} l=0.13u
XMlatchnp outp outn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlatchnn outn outp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMholdp outp first_p vss vss sg13_lv_nmos w={whold} l=0.13u
XMholdn outn first_n vss vss sg13_lv_nmos w={whold} l=0.13u

* estimated wire loads
XCwfirstp first_p vss cparasitic c=1f
XCwfirstn first_n vss cparasitic c=1f
XCwoutp outp vss cparasitic c=1f
XCwoutn outn vss cparasitic c=1f
XCwtail1 tail1 vss cparasitic c=0.5f
XCwtail2 tail2 vss cparasitic c=0.5f
XCwplatep plate_p vss cparasitic c=0.5f
XCwplaten plate_n vss cparasitic c=0.5f
XCwclkb clkb vss cparasitic c=1f
.ends comparator
