* references charged at the start
* The kit's cap_cmim holds its capacitor behind a 55 mohm resistor, so the inner node of each
* decoupling capacitor is set as well as the net, or uic starts the capacitor empty.
.ic v(vref)={vref} v(xadc.xvcm.xcvref.1)={vref}
* VCM starts at its level at the start of a conversion in steady operation. Every fast
* conversion returns about 2.7 pC to VCM, which recovers with a time constant of 0.2 us against
* a 0.5 us period, so it stands 41 mV above VREF/2 then (vcm_ripple at tt). A slow period is
* ten time constants, so slow mode starts from VREF/2.
.param vcm_start = {slow_level > 0 ? vref / 2 : vref / 2 + 41m}
.ic v(xadc.vcm)={vcm_start} v(xadc.xvcm.xcvcm1.1)={vcm_start} v(xadc.xvcm.xcvcm2.1)={vcm_start} v(xadc.xvcm.xcvcm3.1)={vcm_start}
