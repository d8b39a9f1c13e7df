* references charged at the start
* The kit's cap_cmim holds its capacitor behind a 55 mohm resistor, so the inner node of each
* decoupling capacitor is set as well as the net, or uic starts the capacitor empty.
.ic v(vref)={vref} v(xadc.xvcm.xcvref.1)={vref}
* VCM starts at vcm_start, its level at the start of a conversion in steady operation, which
* the including deck sets for its mode
.ic v(xadc.vcm)={vcm_start} v(xadc.xvcm.xcvcm1.1)={vcm_start} v(xadc.xvcm.xcvcm2.1)={vcm_start} v(xadc.xvcm.xcvcm3.1)={vcm_start}
