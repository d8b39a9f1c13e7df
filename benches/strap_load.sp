* strap_load: the estimated load of one top-plate strap, for the model's load sum

.include circuits/adc_core.sp
Xstrap top 0 top_strap
Vprobe top 0 dc 0.5 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_strap_ff = abs(imag(i(vprobe))) / (2 * pi * 1e6) * 1e15
echo "c_strap_ff = $&c_strap_ff"
.endc
.end
