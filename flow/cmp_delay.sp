* comparator and decision latch delay from clk_buf falling, fast mode, for the controller's SDC

* full scale for the earliest move, 1 mV for the latest settling
.param per={1/28e6} t0=5n tr=200p vcm=0.5 vdiff=1 vdiff_small=1m
.csparam supply={vdd} tper={per} tzero={t0} small={vdiff_small}

vdd vdd 0 {vdd}

* inputs on the DAC top-plate load, the sign flipped 1 ns after each rising edge
.func flip(k) {t0 + per/2 + k*per + 1n}
vinp inp_src 0 pwl(0 {vcm + vdiff/2} {flip(0)} {vcm + vdiff/2} {flip(0) + tr} {vcm - vdiff/2}
+ {flip(1)} {vcm - vdiff/2} {flip(1) + tr} {vcm + vdiff/2} {flip(2)} {vcm + vdiff/2} {flip(2) + tr} {vcm - vdiff/2})
vinn inn_src 0 pwl(0 {vcm - vdiff/2} {flip(0)} {vcm - vdiff/2} {flip(0) + tr} {vcm + vdiff/2}
+ {flip(1)} {vcm + vdiff/2} {flip(1) + tr} {vcm - vdiff/2} {flip(2)} {vcm - vdiff/2} {flip(2) + tr} {vcm + vdiff/2})
Rinp inp_src inp 1k
Rinn inn_src inn 1k
XCinp inp 0 cap_cmim w=60u l=60u
XCinn inn 0 cap_cmim w=60u l=60u

* clock, enable and mode pins
vclk clk_src 0 pulse({vdd} 0 {t0} {tr} {tr} {per/2 - tr} {per})
Rclk clk_src clk 100
ven clkc_en_x 0 {vdd}
vslow slow_cmp_x 0 0
Xbufclkc_en clkc_en_a clkc_en_x vdd 0 sg13g2_buf_1
Xbufslow_cmp slow_cmp_a slow_cmp_x vdd 0 sg13g2_buf_1

* clock chain as in adc_core
Xclkin clk_buf clk vdd 0 sg13g2_buf_2
Xclkgate clkc_raw clk_buf clkc_en_a vdd 0 sg13g2_nor2b_1
Xclkdrv clkc clkc_raw vdd 0 sg13g2_buf_4
XCwclkc clkc 0 cparasitic c=15f
* controller's clock pin: the tree's root buf_4 and its wire
XCwclk clk_buf 0 cparasitic c=9f

Xcmp inp inn clkc slow_cmp_a outp outn vdd 0 comparator

* decision latch as in adc_core
Xinvp outp_n outp vdd 0 sg13g2_inv_1
Xinvn outn_n outn vdd 0 sg13g2_inv_1
Xlatchp cmp_p_a outp_n cmp_n_a vdd 0 sg13g2_nand2_1
Xlatchn cmp_n_a outn_n cmp_p_a vdd 0 sg13g2_nand2_1
Xbufcp cmp_p_b cmp_p_a vdd 0 sg13g2_buf_1
Xbufcn cmp_n_b cmp_n_a vdd 0 sg13g2_buf_1
* controller's input buffer (buf_1) and its wire
XCwcmpp cmp_p_b 0 cparasitic c=7f
XCwcmpn cmp_n_b 0 cparasitic c=7f

.control
set num_threads=1
save clk_buf cmp_p_b cmp_n_b
let half = supply/2
let rail_margin = supply/10
let first_ns = 1e3
let last_ns = 0
let swing_mv = 0
let right = 1
let tstop = tzero + 4*tper + 1n

* evaluation 0 sets the latch; evaluations 1 to 3 each flip it
* Every measure is named for its pass, because a failed measure keeps the value of its last success.
foreach pass 0 1
  if $pass = 1
    alterparam vdiff=$&small
    reset
  end
  tran 10p $&tstop
  foreach k 1 2 3
    let nfall = $k + 1
    meas tran tfall$pass$k when v(clk_buf)=$&half fall=$&nfall
    let from = tfall$pass$k
    meas tran tp$pass$k when v(cmp_p_b)=$&half cross=1 td=$&from
    meas tran tn$pass$k when v(cmp_n_b)=$&half cross=1 td=$&from
    let early = (tp$pass$k lt tn$pass$k) ? tp$pass$k : tn$pass$k
    let late = (tp$pass$k gt tn$pass$k) ? tp$pass$k : tn$pass$k
    if late - from gt tper/2
      echo "error: evaluation $k settled after the rising edge"
      quit 1
    end
    if $pass = 0
      let first_ns = ((early - from)*1e9 lt first_ns) ? (early - from)*1e9 : first_ns
    else
      let last_ns = ((late - from)*1e9 gt last_ns) ? (late - from)*1e9 : last_ns
    end

    * decision at the end of the low phase: P high after evaluations 2, N high after 1 and 3
    let decided = from + tper/2 - 0.5n
    meas tran p_end$pass$k find v(cmp_p_b) at=$&decided
    meas tran n_end$pass$k find v(cmp_n_b) at=$&decided
    if $k = 2
      let right = right and (p_end$pass$k gt supply - rail_margin) and (n_end$pass$k lt rail_margin)
    else
      let right = right and (n_end$pass$k gt supply - rail_margin) and (p_end$pass$k lt rail_margin)
    end

    * the high phase that follows, while the comparator resets: the latch must not move
    let hold_from = from + tper/2 - 0.2n
    let hold_to = from + tper - 0.2n
    meas tran pmax$pass$k max v(cmp_p_b) from=$&hold_from to=$&hold_to
    meas tran pmin$pass$k min v(cmp_p_b) from=$&hold_from to=$&hold_to
    meas tran nmax$pass$k max v(cmp_n_b) from=$&hold_from to=$&hold_to
    meas tran nmin$pass$k min v(cmp_n_b) from=$&hold_from to=$&hold_to
    let swing_p = (pmax$pass$k - pmin$pass$k)*1e3
    let swing_n = (nmax$pass$k - nmin$pass$k)*1e3
    let swing_mv = (swing_p gt swing_mv) ? swing_p : swing_mv
    let swing_mv = (swing_n gt swing_mv) ? swing_n : swing_mv
  end
end

echo "cmp_delay_min_ns = $&first_ns"
echo "cmp_delay_max_ns = $&last_ns"
echo "latch_reset_swing_mv = $&swing_mv"
echo "decisions_right = $&right"
.endc
.end
