* references charged at the start
* The kit's cap_cmim holds its capacitor behind a 55 mohm resistor, so the inner node of each
* decoupling capacitor is set as well as the net, or uic starts the capacitor empty.
.ic v(vref)={vref} v(xadc.xvcm.xcvref.1)={vref}
.ic v(xadc.vcm)={vref / 2} v(xadc.xvcm.xcvcm1.1)={vref / 2} v(xadc.xvcm.xcvcm2.1)={vref / 2} v(xadc.xvcm.xcvcm3.1)={vref / 2}
