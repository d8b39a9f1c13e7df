* comparator decision time at 1 mV, slow mode and then fast mode, 7 MHz clock

.param per={1/7e6} tstart=20n vcm=0.5 vdiff=1m
* The second evaluation is judged. The first takes the comparator out of its start state, and a
* third gives the same times to 0.1 ps.
.csparam vdiff_sign={vdiff} supply={vdd} tlate={tstart + per} tend={tstart + per + per/2 - 1n} tstop={tstart + per + per/2}

vdd vdd 0 {vdd}

* inputs on the DAC top-plate load
vinp inp_src 0 {vcm + vdiff/2}
vinn inn_src 0 {vcm - vdiff/2}
Rinp inp_src inp 1k
Rinn inn_src inn 1k
XCinp inp 0 cap_cmim w=60u l=60u
XCinn inn 0 cap_cmim w=60u l=60u

* clock gate as in the product
vclk clk_src 0 pulse({vdd} 0 {tstart} 200p 200p {per/2 - 200p} {per})
Rclk clk_src clk 100
Xgate clk_n clk vdd vdd 0 sg13g2_nor2b_1
Xclkbuf clkc clk_n vdd 0 sg13g2_buf_4

* speed pin from a kit buffer
vslow slow_src 0 {vdd}
Rslow slow_src slow_in 100
Xslowbuf slow slow_in vdd 0 sg13g2_buf_1

Xdut inp inn clkc slow outp outn vdd 0 comparator

* decision latch load
Xinvp set_n outp vdd 0 sg13g2_inv_1
Xinvn reset_n outn vdd 0 sg13g2_inv_1
Xlatchq q set_n q_n vdd 0 sg13g2_nand2_1
Xlatchqn q_n reset_n q vdd 0 sg13g2_nand2_1

.control
set num_threads=1
save clkc outp outn
let half = supply/2
let twindow = tlate - 5n
foreach fast 0 1
  if $fast = 1
    alter vslow dc=0
  end
  tran 20p $&tstop
  meas tran t_clk when v(clkc)=$&half rise=1 td=$&twindow
  meas tran outp_end find v(outp) at=$&tend
  meas tran outn_end find v(outn) at=$&tend
  if outp_end gt outn_end
    meas tran t_out when v(outp)=$&half rise=1 td=$&twindow
  else
    meas tran t_out when v(outn)=$&half rise=1 td=$&twindow
  end
  let t_ns = (t_out - t_clk)*1e9
  let right = ((outp_end gt half) and (outn_end lt half) and (vdiff_sign gt 0)) or ((outn_end gt half) and (outp_end lt half) and (vdiff_sign lt 0))
  if $fast = 0
    echo "t_decide_ns = $&t_ns"
    echo "decided_right = $&right"
  else
    echo "t_decide_fast_ns = $&t_ns"
    echo "decided_right_fast = $&right"
  end
end
.endc
.end
