* vcm_divider: rppd divider to 0.4 VREF with cap_cmim decoupling on VCM and VREF

.subckt vcm_divider vref vcm vss

* divider, five equal rppd units, three above the tap and two below: the tap sits at 0.4 VREF,
* 0.1 V under VREF/2, so that VCM stands near VREF/2 when D8 is taken after the second step's
* charge has lifted it. R_th 1.2 units = 8.9 kohm (9.8 kohm at wcs), 27 uA from 1.0 V.
* rppd w 1 um, l 28.6 um: 257 ohm/um plus 71 ohm of heads, 7.42 kohm (op at tt)
XRtop1 vref mid1 vss rppd w=1u l=28.6u
XRtop2 mid1 mid2 vss rppd w=1u l=28.6u
XRtop3 mid2 vcm vss rppd w=1u l=28.6u
XRbot1 vcm mid3 vss rppd w=1u l=28.6u
XRbot2 mid3 vss vss rppd w=1u l=28.6u

* VCM decoupling, 3 x 7.5 pF = 22.5 pF: 2.7 pC per conversion lifts VCM by at most 0.12 V
XCvcm1 vcm vss cap_cmim w=70u l=70u
XCvcm2 vcm vss cap_cmim w=70u l=70u
XCvcm3 vcm vss cap_cmim w=70u l=70u

* VREF decoupling at the pin, 7.5 pF: with the 50 ohm source, tau 0.4 ns
XCvref vref vss cap_cmim w=70u l=70u

* estimated wire loads: 200 um of Metal2 on each net
XCwvcm vcm vss cparasitic c=20f
XCwvref vref vss cparasitic c=20f
.ends vcm_divider
