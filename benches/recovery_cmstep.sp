CCIA recovery_cmstep: chopped gain right after a step of the input common mode
.param step = 0
.include chopped.inc
.include ../spice/ccia.spice
.csparam step = {step}

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* common-mode step of 1 us at 0.5 ms, then +-2.5 mV on each input from 1 ms and 2 ms
vcmstep cmstep 0 pwl(0 {vdd/2} 0.5m {vdd/2} 0.501m {vdd/2+step})
vsigp sigp cmstep pwl(0 0 1m 0 1.01m 2.5m 2m 2.5m 2.01m -2.5m)
vsign sign cmstep pwl(0 0 1m 0 1.01m -2.5m 2m -2.5m 2.01m 2.5m)

.control
set num_threads=1
save v(out) v(vcm) v(xdut.vgp) v(xdut.vgn) v(xdut.s) v(xdut.well)
tran 0.1u 3m 0 0.5u

* averages over ten whole chopping periods
let gates = (v(xdut.vgp) + v(xdut.vgn))/2
meas tran gates_before avg gates from=0m to=0.5m
meas tran gates_after avg gates from=0.6m to=1m
meas tran vpos avg v(out) from=1.5m to=2m
meas tran vneg avg v(out) from=2.5m to=3m
let bias = v(xdut.s) - v(xdut.well)
meas tran biasavg avg bias from=2.5m to=3m
meas tran bias_max max bias from=0.5m to=3m
meas tran bias_min min bias from=0.5m to=3m

let gate_shift_mv = (gates_after - gates_before)*1e3
let gain_db = 20*log10((vpos - vneg)/10m)
echo "gate_shift_mv = $&gate_shift_mv"
if abs(step) > 1m
  let attenuation = (gates_after - gates_before)/step
  echo "attenuation = $&attenuation"
end
echo "gain_db = $&gain_db"
echo "bias_v = $&biasavg"
echo "bias_max_v = $&bias_max"
echo "bias_min_v = $&bias_min"
.endc
.end
