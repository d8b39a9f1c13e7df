* references charged at the start
* Include after conversion.inc or power.inc: the checks below read their transient.

* The kit's cap_cmim holds its capacitor behind a 55 mohm resistor, so the inner node of each
* decoupling capacitor is set as well as the net, or uic starts the capacitor empty.
* Every fast conversion returns charge to VCM, which recovers with a time constant near 0.2 us
* against a 0.5 us period, so in steady operation VCM stands some 40 mV above VREF/2 when a
* conversion starts. It starts 65 mV above, which has relaxed to about that by the first
* conversion. A slow period is ten time constants, and there VCM starts only 5 mV above. Both
* starts give the run a relaxation during reset and track, from which the check below reads
* VCM's time constant.
.param vcm_start = {slow_level > 0 ? vref / 2 + 5m : vref / 2 + 65m}
* The supply starts at its level too: with uic it would rise from 0 V in the first step and
* lift VREF and VCM by a few millivolts through the junctions of the PMOS switches on them.
.ic v(vdd)={vdd} v(vref)={vref} v(xadc.xvcm.xcvref.1)={vref}
.ic v(xadc.vcm)={vcm_start} v(xadc.xvcm.xcvcm1.1)={vcm_start} v(xadc.xvcm.xcvcm2.1)={vcm_start} v(xadc.xvcm.xcvcm3.1)={vcm_start}
.save v(xadc.xvcm.xcvref.1) v(xadc.xvcm.xcvcm1.1) v(xadc.xvcm.xcvcm2.1) v(xadc.xvcm.xcvcm3.1)
.csparam vref_start = {vref}
.csparam vcm_start = {vcm_start}

.control
* charged nodes 1 ps in
* A capacitor left empty behind its 55 mohm pulls its net down within 2 ps, and a node that a
* drawn block renamed is not found, which stops the run. Later than that the drivers charging
* the empty bottom plates from VREF show (2.7 mV of VREF in 5 ps at tt).
meas tran vref_net find v(vref) at=1p
meas tran vref_cap find v(xadc.xvcm.xcvref.1) at=1p
meas tran vcm_net find v(xadc.vcm) at=1p
meas tran vcm_cap1 find v(xadc.xvcm.xcvcm1.1) at=1p
meas tran vcm_cap2 find v(xadc.xvcm.xcvcm2.1) at=1p
meas tran vcm_cap3 find v(xadc.xvcm.xcvcm3.1) at=1p
let start_errors = vector(6)
let start_errors[0] = abs(vref_net - vref_start)
let start_errors[1] = abs(vref_cap - vref_start)
let start_errors[2] = abs(vcm_net - vcm_start)
let start_errors[3] = abs(vcm_cap1 - vcm_start)
let start_errors[4] = abs(vcm_cap2 - vcm_start)
let start_errors[5] = abs(vcm_cap3 - vcm_start)
let start_state_mv = vecmax(start_errors) * 1e3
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
