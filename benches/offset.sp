CCIA offset: residual input offset after chopping and the triangle left by the loop, with mismatch
.param mc_mm_switch=1
.include chopped.inc
.include ../spice/ccia.spice

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

vsigp sigp 0 {vdd/2}
vsign sign 0 {vdd/2}

.control
set num_threads=1
save v(out) v(vcm)
tran 0.1u 3m 0 0.5u

* twenty whole chopping periods once the loop has settled
let outref = v(out) - v(vcm)
meas tran vout avg outref from=2m to=3m
let offset_uv = vout/100*1e6
echo "offset_uv = $&offset_uv"

* ripple over the last ten periods, glitches at the phase changes included
meas tran outmax max v(out) from=2.5m to=3m
meas tran outmin min v(out) from=2.5m to=3m
let ripple_mv = (outmax - outmin)*1e3
echo "ripple_mv = $&ripple_mv"

linearize v(out)
wrdata out.txt v(out)
.endc
.end
