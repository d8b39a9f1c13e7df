* comparator_offset: input-referred offset by bisection on the decision, slow and fast mode

* Each step is one evaluation of 20 ns from a fresh start, so no decision remembers the
* last. Eight steps over +-24 mV resolve 0.19 mV, far below the mismatch being measured, and
* an offset that leaves the range stops the run.
* The inputs and their load capacitors start at the step's own levels, set by alterparam and
* reset. Behind 1 kohm the 5.4 pF load has a time constant of 5.4 ns, so inputs that started
* at the common mode held only about 65 % of the step when the clock fell.

.param tstart=5n vcm=0.5 start_p={vcm} start_n={vcm} slow_level={vdd}
.csparam supply={vdd} tend={tstart + 20n} common={vcm}

vdd vdd 0 {vdd}

* inputs on the DAC top-plate load
vinp inp_src 0 {start_p}
vinn inn_src 0 {start_n}
Rinp inp_src inp 1k
Rinn inn_src inn 1k
XCinp inp 0 cap_cmim w=60u l=60u
XCinn inn 0 cap_cmim w=60u l=60u

* one evaluation: the clock falls at tstart
vclk clk_src 0 pwl(0 {vdd} {tstart} {vdd} {tstart + 200p} 0)
Rclk clk_src clk 100
Xgate clk_n clk vdd vdd 0 sg13g2_nor2b_1
Xclkbuf clkc clk_n vdd 0 sg13g2_buf_4

* speed pin from a kit buffer
vslow slow_src 0 {slow_level}
Rslow slow_src slow_in 100
Xslowbuf slow slow_in vdd 0 sg13g2_buf_1

Xdut inp inn clkc slow outp outn vdd 0 comparator

* decision latch load
Xinvp set_n outp vdd 0 sg13g2_inv_1
Xinvn reset_n outn vdd 0 sg13g2_inv_1
Xlatchq q set_n q_n vdd 0 sg13g2_nand2_1
Xlatchqn q_n reset_n q vdd 0 sg13g2_nand2_1

.ic v(inp)={start_p} v(inn)={start_n} v(xcinp.1)={start_p} v(xcinn.1)={start_n}

.control
set num_threads=1
save outp outn
foreach fast 0 1
  if $fast = 1
    alterparam slow_level=0
  end
  set low = -24m
  set high = 24m
  repeat 8
    let middle = ($low + $high)/2
    let plus = common + middle/2
    let minus = common - middle/2
    alterparam start_p = $&plus
    alterparam start_n = $&minus
    reset
    tran 50p $&tend uic
    meas tran outp_end find v(outp) at=$&tend
    meas tran outn_end find v(outn) at=$&tend
    let decided = abs(outp_end - outn_end) gt supply/2
    if decided = 0
      echo "comparator_offset: no decision at $&middle V"
      quit
    end
    if outp_end gt outn_end
      set high = "$&middle"
    else
      set low = "$&middle"
    end
  end
  let offset_mv = ($low + $high)/2*1e3
  if abs(offset_mv) gt 23.8
    echo "comparator_offset: offset at the edge of the +-24 mV range"
    quit 1
  end
  if $fast = 0
    echo "offset_slow_mv = $&offset_mv"
  else
    echo "offset_fast_mv = $&offset_mv"
  end
end
.endc
.end
