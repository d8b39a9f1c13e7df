* vcm_divider: rppd divider to 3/8 VREF with cap_cmim decoupling on VCM and VREF

.subckt vcm_divider vref vcm vss

* divider, eight equal rppd units, five above the tap and three below: the tap sits at 3/8 VREF,
* under VREF/2, so that VCM comes back near VREF/2 by the decisions that follow the second step,
* which lifts it. R_th 15/8 units = 8.9 kohm (9.8 kohm at wcs), 26 uA from 1.0 V.
* rppd w 1 um, l 18.2 um: 257 ohm/um plus 71 ohm of heads, 4.75 kohm (op at tt)
XRtop1 vref mid1 vss rppd w=1u l=18.2u
XRtop2 mid1 mid2 vss rppd w=1u l=18.2u
XRtop3 mid2 mid3 vss rppd w=1u l=18.2u
XRtop4 mid3 mid4 vss rppd w=1u l=18.2u
XRtop5 mid4 vcm vss rppd w=1u l=18.2u
XRbot1 vcm mid5 vss rppd w=1u l=18.2u
XRbot2 mid5 mid6 vss rppd w=1u l=18.2u
XRbot3 mid6 vss vss rppd w=1u l=18.2u

* dummy units at the ends of the drawn row, both ends on vss
XRdummy1 vss vss vss rppd w=1u l=18.2u
XRdummy2 vss vss vss rppd w=1u l=18.2u

* VCM decoupling, 3 x 7.5 pF = 22.5 pF: about 3 pC a conversion lifts VCM by about 0.14 V
XCvcm1 vcm vss cap_cmim w=70u l=70u
XCvcm2 vcm vss cap_cmim w=70u l=70u
XCvcm3 vcm vss cap_cmim w=70u l=70u

* VREF decoupling at the pin, 7.5 pF: with the 50 ohm source, tau 0.4 ns
XCvref vref vss cap_cmim w=70u l=70u
.ends vcm_divider
