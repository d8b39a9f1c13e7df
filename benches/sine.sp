* sine: eight fast-mode conversions of one segment of a coherently sampled -0.5 dBFS sine
.param tclk = {1 / 28e6}
.param slow_level = 0
.param clk_delay = 100p
.param t_reset = {2.25 * tclk}
.param segment = 0

* 64 points in 23 cycles, 718.75 kHz, eight a run. The first conversion after reset raises no
* valid, so each run converts nine times and keeps the last eight. Conversion c opens its switch
* at the rising edge (5 + 14 c) clocks after the first, and the phase is taken from the second.
.param points = 64
.param cycles = 23
.param amplitude = {vref * 10 ** (-0.5 / 20)}
.param sine_hz = {cycles / points / (14 * tclk)}
.param t_first = {t_reset + 17.25 * tclk}
.param phase = {360 * cycles * 8 * segment / points - 360 * sine_hz * t_first}

.include circuits/adc_core.sp
.include circuits/sar_ctrl_cosim.sp

* inputs through 1 kohm
Vinp inp_src 0 sin(0.5 {amplitude / 2} {sine_hz} 0 0 {phase})
Vinn inn_src 0 sin(0.5 {-amplitude / 2} {sine_hz} 0 0 {phase})
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

.include benches/drive.inc

.csparam t_stop = {t_reset + (13.7 + 14 * 8) * tclk}
.csparam t_reset = {t_reset}
.csparam t_start = {t_reset}
.csparam period = {tclk}
.csparam half = {vdd / 2}
.csparam segment = {segment}

.control
set num_threads=1
set xtrtol=7
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xadc.vcm)
save v(xadc.topp) v(xadc.topn)
tran $&t_print $&t_stop 0 $&t_step uic

foreach conversion 1 2 3 4 5 6 7 8
  let t_read = t_reset + (13.6 + 14 * $conversion) * period
  let code = 0
  let weight = 512
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(dout$bit) at=$&t_read
    let code = code + weight * (level gt half)
    let weight = weight / 2
  end
  let point = segment * 8 + $conversion - 1
  echo "point $&point code $&code"
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let t_at = t_reset + (14 * $conversion + 12.75 - $bit) * period
    meas tran vcm_decision find v(xadc.vcm) at=$&t_at
    meas tran topp_decision find v(xadc.topp) at=$&t_at
    meas tran topn_decision find v(xadc.topn) at=$&t_at
    let cm_decision = (topp_decision + topn_decision) / 2
    echo "point $&point D$bit: VCM $&vcm_decision V, common mode $&cm_decision V"
  end
end
echo "converted = 8"
.endc

.include benches/charged.inc
.end
