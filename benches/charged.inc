* references charged at the start
* Include after conversion.inc or power.inc: the checks below read their transient.

* The kit's cap_cmim holds its capacitor behind a 55 mohm resistor, so the inner node of each
* decoupling capacitor is set as well as the net, or uic starts the capacitor empty.
* Every fast conversion returns charge to VCM, which recovers with a time constant near 0.2 us
* against a 0.5 us period, so in steady operation VCM stands some 15 mV above the divider's
* tap (3/8 VREF) when a conversion starts. It starts 48 mV above at 1.2 V, which has relaxed to
* about that by the first conversion. With the drivers drawn, that level is some 19 mV lower at
* ff_hot than at ss_cold, which we have not traced further, wider than one start serves within
* the 1 mV row, so the start falls 80 mV per volt of supply, which sets the corners apart here.
* A slow period is ten time constants, and there VCM starts
* 20 mV above, which has relaxed to a few millivolts by the first conversion. Both starts give
* the run a relaxation during reset and track, from which the check below reads VCM's time
* constant. At ff_hot the drivers take 5 to 6 mV off VCM in the first 2 ns, while their gates
* settle, and a 5 mV start left too little to read.
.param vcm_start = {slow_level > 0 ? 0.375 * vref + 20m : 0.375 * vref + 48m - 0.08 * (vdd - 1.2)}
* The supply starts at its level too: with uic it would rise from 0 V in the first step and
* lift VREF and VCM by a few millivolts through the junctions of the PMOS switches on them.
* The nets are set only so that they do not start at 0 V and draw on their capacitors.
* The decoupling capacitors go by the names that Magic gives them in the divider's extraction
* (X4, X5 and X10 on VCM, X13 on VREF). Any change to the divider's drawing can renumber them,
* and a name that no longer exists fails the check below.
.ic v(vdd)={vdd} v(vref)={vref} v(xadc.xvcm.x13.1)={vref}
.ic v(xadc.vcm)={vcm_start} v(xadc.xvcm.x4.1)={vcm_start} v(xadc.xvcm.x5.1)={vcm_start} v(xadc.xvcm.x10.1)={vcm_start}
* the drivers' side of the sense sources, whose junctions would otherwise charge from the
* decoupling in the first step
.ic v(xadc.vref_p)={vref} v(xadc.vref_n)={vref} v(xadc.vcm_p)={vcm_start} v(xadc.vcm_n)={vcm_start}
.save v(vdd) v(xadc.xvcm.x13.1) v(xadc.xvcm.x4.1) v(xadc.xvcm.x5.1) v(xadc.xvcm.x10.1)
.csparam vdd_start = {vdd}
.csparam vref_start = {vref}
.csparam vcm_start = {vcm_start}

.control
* charged capacitors at the first time point
* A capacitor left empty holds 0 V, and a node that a drawn block renamed is not found, which
* stops the run. The first point, under 0.1 ps in, is judged before any current has moved a
* capacitor. The nets are not judged: there they sit below their capacitors by the drop of the
* empty bottom plates' inrush across the kit's 55 mohm (1.3 mV on VREF at tt), which is no
* lost charge.
let first_time_ps = time[0] * 1e12
if first_time_ps gt 0.5
  echo "error: the first time point is $&first_time_ps ps in, too late to judge the start state"
  quit 1
end
let start_state_mv = abs(v(vdd)[0] - vdd_start) * 1e3
let error_mv = abs(v(xadc.xvcm.x13.1)[0] - vref_start) * 1e3
let start_state_mv = (error_mv gt start_state_mv) ? error_mv : start_state_mv
foreach node xadc.xvcm.x4.1 xadc.xvcm.x5.1 xadc.xvcm.x10.1
  let error_mv = abs(v($node)[0] - vcm_start) * 1e3
  let start_state_mv = (error_mv gt start_state_mv) ? error_mv : start_state_mv
end
echo "start_state_time_ps = $&first_time_ps"
echo "start_state_mv = $&start_state_mv"

* VCM against its steady ripple when the judged conversion starts
* Over one period VCM relaxes by a factor a and takes the same charge, so the first
* conversion starts (v0 - v1) / (1 - a) from the steady level and the second a times that,
* where v0 and v1 are VCM at the two conversions' starts. a comes from three equally spaced
* points of the relaxation between the start and the first sample, where nothing but the
* divider moves VCM.
let relax_step = (t_start + 3.25 * period - 3n) / 2
let relax_at = 2n
meas tran relax_first find v(xadc.vcm) at=$&relax_at
let relax_at = relax_at + relax_step
meas tran relax_middle find v(xadc.vcm) at=$&relax_at
let relax_at = relax_at + relax_step
meas tran relax_last find v(xadc.vcm) at=$&relax_at
let relax_ratio = (relax_last - relax_middle) / (relax_middle - relax_first)
if relax_ratio le 0 or relax_ratio ge 1
  echo "error: VCM does not relax between the start and the first sample (ratio $&relax_ratio)"
  quit 1
end
let period_factor = exp(ln(relax_ratio) * 14 * period / relax_step)
let t_at = t_start + 0.25 * period - 1n
meas tran vcm_first_start find v(xadc.vcm) at=$&t_at
let t_at = t_start + 14.25 * period - 1n
meas tran vcm_judged_start find v(xadc.vcm) at=$&t_at
let vcm_from_steady_mv = period_factor * (vcm_first_start - vcm_judged_start) / (1 - period_factor) * 1e3
let vcm_first_from_steady_mv = (vcm_first_start - vcm_judged_start) / (1 - period_factor) * 1e3
let vcm_time_constant_ns = -relax_step / ln(relax_ratio) * 1e9
echo "vcm_time_constant_ns = $&vcm_time_constant_ns"
echo "vcm_from_steady_mv = $&vcm_from_steady_mv"
echo "vcm_first_from_steady_mv = $&vcm_first_from_steady_mv"
.endc
