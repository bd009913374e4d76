CCIA curve_gain: chopped gain at the frequency freq over the DC gain
.param freq = 1k
.include chopped.inc
.include ../spice/ccia.spice

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* +-4 mV steps for the dc gain, then a 4 mV sine from 1.6 ms
vstepp sigp sinp pwl(0 {vdd/2+2m} 0.8m {vdd/2+2m} 0.81m {vdd/2-2m} 1.6m {vdd/2-2m} 1.61m {vdd/2})
vstepn sign sinn pwl(0 {vdd/2-2m} 0.8m {vdd/2-2m} 0.81m {vdd/2+2m} 1.6m {vdd/2+2m} 1.61m {vdd/2})
vsinp sinp 0 sin(0 2m {freq} 1.6m)
vsinn sinn 0 sin(0 -2m {freq} 1.6m)

* the fourier window holds whole sine periods and whole chopping periods, 1 ms at least
.csparam freq = {freq}
.csparam window = {max(1m, 1/freq)}
.csparam stop = {2.6m + max(1m, 1/freq)}

.control
set num_threads=1
save v(out)
tran 0.1u $&stop 0 0.5u
meas tran vpos avg v(out) from=0.6m to=0.8m
meas tran vneg avg v(out) from=1.4m to=1.6m
let gain_dc = (vpos - vneg)/8m

linearize v(out)
let win = (time ge 2.6m) and (time lt stop)
let ws = win*sin(2*pi*freq*(time - 1.6m))
let wc = win*cos(2*pi*freq*(time - 1.6m))
let vs = 2*mean(v(out)*ws)/mean(win)
let vc = 2*mean(v(out)*wc)/mean(win)
let gain_ac = sqrt(vs^2 + vc^2)/4m
let rel_db = 20*log10(gain_ac/tran1.gain_dc)
let gain_dc_db = 20*log10(tran1.gain_dc)
echo "gain_dc_db = $&gain_dc_db"
echo "rel_db = $&rel_db"
.endc
.end
