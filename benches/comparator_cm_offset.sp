* comparator_cm_offset: offset at VREF/2 and its change over a common-mode step, fast and slow mode

* The comparator comes first, so that its mismatch draws do not depend on the cells below it.
Xdut inp inn clkc slow outp outn vdd 0 comparator

.param tstart=0.2n cm_step=60m
.csparam supply={vdd} tstart={tstart} tend={tstart + 15n} common={vref / 2} step={cm_step}

vdd vdd 0 {vdd}

* inputs on the DAC top-plate load
vinp inp_src 0 {vref / 2}
vinn inn_src 0 {vref / 2}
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
* An ideal source here moved the fast-mode offset of one seed by 0.19 mV and its change over
* the step by 0.35 mV, so the buffer stays.
vslow slow_src 0 0
Rslow slow_src slow_in 100
Xslowbuf slow slow_in vdd 0 sg13g2_buf_1

* decision latch load; the NAND pair behind the inverters changed no figure of one seed and is
* left out
Xinvp set_n outp vdd 0 sg13g2_inv_1
Xinvn reset_n outn vdd 0 sg13g2_inv_1

* Each evaluation starts from the operating point with the clock high, which is the end of a
* long reset. Without the node sets the operating point took about 170 Newton iterations a step.
.nodeset v(xdut.first_p)={vdd} v(xdut.first_n)={vdd} v(xdut.clkb)={vdd} v(clkc)=0 v(outp)=0 v(outn)=0

.control
set num_threads=1
save outp outn

* an evaluation ends once an output is past 0.8 vdd
let level = 0.8 * supply
stop when v(outp) > $&level
stop when v(outn) > $&level

* Four searches by bisection on the decision, each to 11.7 uV: fast mode at VREF/2 over
* +-12 mV, slow mode at VREF/2 over +-3 mV about the fast result, and each mode at VREF/2 plus
* the step over +-1.5 mV about its own result. A search that ends within a step of its edge
* is made again over +-24 mV, and one that ends there too stops the run. The first search is
* centred a quarter step off zero, so that a comparator without mismatch (the schematic's) is
* never asked to decide on no input at all.
let evaluations = 0
let latest = 0
foreach slow 0 1
  if $slow = 1
    alter vslow dc = $&supply
  end
  foreach shifted 0 1
    if $shifted = 0
      let cm = common
      if $slow = 0
        let centre = 12m / 4096
        let width = 12m
        let steps = 11
      else
        let centre = offset_fast
        let width = 3m
        let steps = 9
      end
    else
      let cm = common + step
      let centre = offset_here
      let width = 1.5m
      let steps = 8
    end
    let searching = 1
    while searching
      let low = centre - width
      let high = centre + width
      let count = 0
      while count lt steps
        let count = count + 1
        let middle = (low + high) / 2
        let plus = cm + middle / 2
        let minus = cm - middle / 2
        alter vinp dc = $&plus
        alter vinn dc = $&minus
        tran 50p $&tend 0 1n
        let evaluations = evaluations + 1
        let last = length(time) - 1
        let decision = v(outp)[last] - v(outn)[last]
        if abs(decision) lt supply / 2
          echo "comparator_cm_offset: no decision at $&middle V, common mode $&cm V"
          quit 1
        end
        if time[last] gt latest
          let latest = time[last]
        end
        if decision gt 0
          let high = middle
        else
          let low = middle
        end
        destroy all
      end
      let found = (low + high) / 2
      let resolution = high - low
      if abs(found - centre) lt width - resolution
        let searching = 0
      else
        if width ge 24m
          echo "comparator_cm_offset: offset at the edge of the +-24 mV range"
          quit 1
        end
        let width = 24m
        let steps = 12
      end
    end
    if $shifted = 0
      let offset_here = found
    else
      let change_uv = (found - offset_here) * 1e6
    end
  end
  let offset_mv = offset_here * 1e3
  if $slow = 0
    let offset_fast = offset_here
    echo "offset_fast_mv = $&offset_mv"
    echo "offset_change_fast_uv = $&change_uv"
  else
    echo "offset_slow_mv = $&offset_mv"
    echo "offset_change_slow_uv = $&change_uv"
  end
end
let cm_step_mv = step * 1e3
let resolution_uv = resolution * 1e6
let decide_latest_ns = (latest - tstart) * 1e9
echo "cm_step_mv = $&cm_step_mv"
echo "resolution_uv = $&resolution_uv"
echo "evaluations = $&evaluations"
echo "decide_latest_ns = $&decide_latest_ns"
.endc
.end
