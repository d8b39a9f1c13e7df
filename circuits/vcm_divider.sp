* vcm_divider: rppd divider to VREF/2 with cap_cmim decoupling on VCM and VREF

.subckt vcm_divider vref vcm vss

* divider, 17.8 kohm each side: R_th 8.9 kohm, 9.8 kohm with rppd at wcs (+10 %), under the
* 10 kohm budget, and 28 uA from a 1.0 V reference
* rppd at 260 ohm/sq: w 1 um, l 68 um gives 17.7 kohm plus 2 x 35 ohm.um heads per leg
XRtop vref vcm vss rppd w=1u l=68u
XRbot vcm vss vss rppd w=1u l=68u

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
