* comparator input-referred noise of the first stage, from .noise (an estimate)

* ngspice has no periodic noise analysis and its devices are silent in transient, so this figure is
* an estimate. The first stage is biased in evaluation with its outputs held at 3/4 of vdd through
* noiseless inductors. Its input-referred density, from 1 kHz up, is weighted by the sinc^2 window
* of an integration time taken from a transient of the same circuit, from clkc crossing vdd/2 to the
* rising output crossing vdd/4, where the latch takes over. The latch's own noise is not counted.

.param tstart=5n vcm=0.5
.csparam supply={vdd} tend={tstart + 50n} flow=1e3

vdd vdd 0 {vdd}

* inputs 1 mV apart at 0.5 V, driven directly so that only the comparator's noise is counted
vcm inn 0 {vcm - 0.5m}
vdiff inp inn dc 1m ac 1

* clock gate as in the product; low at dc, so clkc is high in the noise run
vclk clk_src 0 pwl(0 0 {tstart} 0 {tstart+200p} {vdd} {tstart+20n} {vdd} {tstart+20.2n} 0)
Rclk clk_src clk 100
Xgate clk_n clk vdd vdd 0 sg13g2_nor2b_1
Xclkbuf clkc clk_n vdd 0 sg13g2_buf_4

vslow slow_src 0 {vdd}
Rslow slow_src slow_in 100
Xslowbuf slow slow_in vdd 0 sg13g2_buf_1

Xdut inp inn clkc slow outp outn vdd 0 comparator

Xinvp set_n outp vdd 0 sg13g2_inv_1
Xinvn reset_n outn vdd 0 sg13g2_inv_1
Xlatchq q set_n q_n vdd 0 sg13g2_nand2_1
Xlatchqn q_n reset_n q vdd 0 sg13g2_nand2_1

* first-stage outputs held for the noise run only
vhold hold 0 {0.75*vdd}
vheld held 0 1
Sholdp xdut.first_p hold_p held 0 holdswitch
Sholdn xdut.first_n hold_n held 0 holdswitch
Lholdp hold_p hold 1e6
Lholdn hold_n hold 1e6
.model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e15

.control
set num_threads=1
set sqrnoise
let half = supply/2
let quarter = supply/4
foreach fast 0 1
  if $fast = 1
    alter vslow dc=0
  end

  alter vheld dc=0
  tran 10p $&tend
  meas tran t_clk when v(clkc)=$&half rise=1
  meas tran outp_end find v(outp) at=$&tend
  meas tran outn_end find v(outn) at=$&tend
  if outp_end gt outn_end
    meas tran t_out when v(outp)=$&quarter rise=1
  else
    meas tran t_out when v(outn)=$&quarter rise=1
  end
  let t_int = t_out - t_clk
  set tint = "$&t_int"

  alter vheld dc=1
  noise v(xdut.first_p, xdut.first_n) vdiff dec 20 $&flow 1e11
  setplot previous
  let n = length(frequency)
  let x = pi*frequency*$tint
  let weighted = inoise_spectrum*(sin(x)/x)^2
  let df = frequency[1,n-1] - frequency[0,n-2]
  let area = mean(0.5*(weighted[1,n-1] + weighted[0,n-2])*df)*(n-1)
  let noise_mv = sqrt(area)*1e3
  let t_int_ns = $tint*1e9
  if $fast = 0
    echo "t_int_slow_ns = $&t_int_ns"
    echo "noise_slow_mv = $&noise_mv"
  else
    echo "t_int_fast_ns = $&t_int_ns"
    echo "noise_fast_mv = $&noise_mv"
  end
end
.endc
.end
