CCIA swing: gain and linearity with OUT driven to 0.2 V from a rail
.param side = 1
.include chopped.inc
.include ../spice/ccia.spice

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* differential input for OUT at VCM + side (VDD/2 - 0.2 V) with the gain of 100, in four levels of 1 ms:
* zero, half of it, 0.5 mV short of it, and all of it
.param vend = {side*(vdd/2-0.2)/100}
.param vnear = {vend - side*0.5m}
vsigp sigp 0 pwl(0 {vdd/2} 1m {vdd/2} 1.01m {vdd/2+vend/4} 2m {vdd/2+vend/4} 2.01m {vdd/2+vnear/2}
+ 3m {vdd/2+vnear/2} 3.01m {vdd/2+vend/2})
vsign sign 0 pwl(0 {vdd/2} 1m {vdd/2} 1.01m {vdd/2-vend/4} 2m {vdd/2-vend/4} 2.01m {vdd/2-vnear/2}
+ 3m {vdd/2-vnear/2} 3.01m {vdd/2-vend/2})

.control
set num_threads=1
save v(out) v(vcm) v(inp) v(inn)
tran 0.1u 4m 0 0.5u

* the last five chopping periods of each level
let vout = v(out) - v(vcm)
let vin = v(inp) - v(inn)
meas tran out0 avg vout from=0.75m to=1m
meas tran outhalf avg vout from=1.75m to=2m
meas tran outnear avg vout from=2.75m to=3m
meas tran outend avg vout from=3.75m to=4m
meas tran in0 avg vin from=0.75m to=1m
meas tran inhalf avg vin from=1.75m to=2m
meas tran innear avg vin from=2.75m to=3m
meas tran inend avg vin from=3.75m to=4m
meas tran outendabs avg v(out) from=3.75m to=4m
meas tran outmin min v(out) from=3.75m to=4m
meas tran outmax max v(out) from=3.75m to=4m

* gain to the end of the range, gain over its last 50 mV, and the middle point's error from the straight line
let gain_db = 20*log10((outend - out0)/(inend - in0))
let gain_end_db = 20*log10((outend - outnear)/(inend - innear))
let line = out0 + (outend - out0)*(inhalf - in0)/(inend - in0)
let linearity_pct = (outhalf - line)/abs(outend - out0)*100
echo "gain_db = $&gain_db"
echo "gain_end_db = $&gain_end_db"
echo "linearity_pct = $&linearity_pct"
echo "out_end_v = $&outendabs"
echo "out_min_v = $&outmin"
echo "out_max_v = $&outmax"
.endc
.end
