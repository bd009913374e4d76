CCIA amplify: chopped gain at +-5 mV steps, supply current, ripple and well bias
.include chopped.inc
.include ../spice/ccia.spice

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

vsigp sigp 0 pwl(0 {vdd/2} 1m {vdd/2} 1.01m {vdd/2+2.5m} 2m {vdd/2+2.5m} 2.01m {vdd/2-2.5m})
vsign sign 0 pwl(0 {vdd/2} 1m {vdd/2} 1.01m {vdd/2-2.5m} 2m {vdd/2-2.5m} 2.01m {vdd/2+2.5m})

.control
set num_threads=1
save v(out) v(vcm) i(vdd) v(xdut.s) v(xdut.well) v(adc)
tran 0.1u 3m 0 0.5u

* averages over ten whole chopping periods
meas tran vpos avg v(out) from=1.5m to=2m
meas tran vneg avg v(out) from=2.5m to=3m
meas tran idd avg i(vdd) from=2.5m to=3m
meas tran outmax max v(out) from=2.5m to=3m
meas tran outmin min v(out) from=2.5m to=3m
let bias = v(xdut.s) - v(xdut.well)
meas tran biasavg avg bias from=2.5m to=3m

let gain_db = 20*log10((vpos - vneg)/10m)
let idd_ua = -idd*1e6
let ripple_mv = (outmax - outmin)*1e3
echo "gain_db = $&gain_db"
echo "idd_ua = $&idd_ua"
echo "ripple_mv = $&ripple_mv"
echo "bias_v = $&biasavg"

linearize v(out) v(adc)
wrdata out.txt v(out)
wrdata adc.txt v(adc)
.endc
.end
