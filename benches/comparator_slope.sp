* comparator first-stage slope, slow over fast, against the capacitance ratio

* The slope is the fall of the first-stage common mode from 0.9 to 0.7 of vdd. That window ends
* before the latch fires, because the rising output kicks the first stage through the hold devices
* and would bend the slow-mode slope. The capacitance of a first-stage output comes from its
* admittance at 100 MHz, with the stage in evaluation and the output held at 0.8 of vdd (the middle
* of the window) through a noiseless inductor.

.param tstart=5n
.csparam supply={vdd} tgate={tstart + 19n} tend={tstart + 25n} fprobe=1e8

vdd vdd 0 {vdd}

vinp inp_src 0 0.5005
vinn inn_src 0 0.4995
Rinp inp_src inp 1k
Rinn inn_src inn 1k
XCinp inp 0 cap_cmim w=60u l=60u
XCinn inn 0 cap_cmim w=60u l=60u

* clock gate as in the product; low at dc, so clkc is high in the admittance run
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

* first-stage output held and probed for the admittance run only
vhold hold 0 {0.8*vdd}
vheld held 0 1
Sholdp xdut.first_p hold_p held 0 holdswitch
Sholdn xdut.first_n hold_n held 0 holdswitch
Lholdp hold_p hold 1e6
Lholdn hold_n hold 1e6
.model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e15
iprobe 0 xdut.first_p dc 0 ac 1

.control
set num_threads=1
let upper = 0.9*supply
let lower = 0.7*supply
foreach fast 0 1
  if $fast = 1
    alter vslow dc=0
  end

  alter vheld dc=0
  save clkc xdut.first_p xdut.first_n
  tran 2p $&tend 0 2p
  let common = (v(xdut.first_p) + v(xdut.first_n))/2
  meas tran t_upper when common=$&upper fall=1 td=$&tgate
  meas tran t_lower when common=$&lower fall=1 td=$&tgate
  let slope = 0.2*supply/(t_lower - t_upper)/1e9
  set slope_$fast = "$&slope"

  alter vheld dc=1
  ac lin 1 $&fprobe $&fprobe
  let cnode = imag(1/v(xdut.first_p))/(2*pi*fprobe)*1e15
  set cnode_$fast = "$&cnode"
end

let slope_slow = $slope_0
let slope_fast = $slope_1
let cnode_slow = $cnode_0
let cnode_fast = $cnode_1
* both ratios lie below 1, and their quotient is 1 when the slope follows the capacitance
let slope_ratio = slope_slow/slope_fast
let cap_ratio = cnode_fast/cnode_slow
let quotient = slope_ratio/cap_ratio
* the slow-mode capacitor itself, so that one left floating cannot pass as a ratio of 1
let slow_cap = cnode_slow - cnode_fast
echo "slope_slow_v_ns = $&slope_slow"
echo "slope_fast_v_ns = $&slope_fast"
echo "cnode_slow_ff = $&cnode_slow"
echo "cnode_fast_ff = $&cnode_fast"
echo "slope_ratio = $&slope_ratio"
echo "cap_ratio = $&cap_ratio"
echo "slope_over_cap = $&quotient"
echo "slow_cap_ff = $&slow_cap"
.endc
.end
