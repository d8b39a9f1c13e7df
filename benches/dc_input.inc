* a DC input at the centre of a code, through 1 kohm, and the IP as the bench conditions drive it
* the including deck sets tclk, slow_level, t_reset and dc_code

.param lsb = {2 * vref / 1024}
.param vdiff = {(dc_code - 511.5) * lsb}

Vinp inp_src 0 {0.5 + vdiff / 2}
Vinn inn_src 0 {0.5 - vdiff / 2}
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

.include benches/drive.inc

.csparam t_start = {t_reset}
.csparam period = {tclk}
.csparam half = {vdd / 2}
.csparam vdd_level = {vdd}
.csparam vref_level = {vref}
.csparam code_target = {dc_code}
.csparam vin_diff = {vdiff}
