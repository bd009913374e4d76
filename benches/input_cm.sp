CCIA input_cm: chopped gain with the inputs' common mode at cm x VDD from the start
.param cm = 0.5
.include chopped.inc
.include ../spice/ccia.spice

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* common mode present while the operating point is solved, then +-5 mV from 20 us and reversed at 1 ms
vsigp sigp 0 pwl(0 {cm*vdd} 20u {cm*vdd} 21u {cm*vdd+2.5m} 1m {cm*vdd+2.5m} 1.01m {cm*vdd-2.5m})
vsign sign 0 pwl(0 {cm*vdd} 20u {cm*vdd} 21u {cm*vdd-2.5m} 1m {cm*vdd-2.5m} 1.01m {cm*vdd+2.5m})

.control
set num_threads=1
save v(out) v(inp) v(inn) v(xdut.vgp) v(xdut.vgn) v(xdut.s)
tran 0.1u 2m 0 0.5u

* ten whole chopping periods at each level
meas tran vpos avg v(out) from=0.5m to=1m
meas tran vneg avg v(out) from=1.5m to=2m
meas tran outmax max v(out) from=1.5m to=2m
meas tran outmin min v(out) from=1.5m to=2m
let cmin = (v(inp) + v(inn))/2
meas tran cmavg avg cmin from=1.5m to=2m
let gates = (v(xdut.vgp) + v(xdut.vgn))/2
meas tran gateavg avg gates from=1.5m to=2m
meas tran savg avg v(xdut.s) from=1.5m to=2m

let gain_db = 20*log10((vpos - vneg)/10m)
let ripple_mv = (outmax - outmin)*1e3
echo "cm_v = $&cmavg"
echo "gain_db = $&gain_db"
echo "ripple_mv = $&ripple_mv"
echo "gate_cm_v = $&gateavg"
echo "s_v = $&savg"
.endc
.end
