CCIA startup: reference start-up from 0 V on a supply ramp of length ramp, and the well bias on the way
.param ramp = 10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcmsrc vcms 0 pwl(0 0 {ramp} {vdd/2})
rvcm vcms vcm 10k
vsig sig 0 pwl(0 0 {ramp} {vdd/2})
rsp sig inp 1k
rsn sig inn 1k
vfbb fbbs 0 pwl(0 0 {ramp} {fbb*vdd})
rfbb fbbs fbb 1k

* clocks start once the supply is up
vphi1 phi1s 0 pulse(0 {vdd} {ramp+10.1u} 10n 10n 24.78u 50u)
vphi2 phi2s 0 pulse(0 {vdd} {ramp+35.1u} 10n 10n 24.78u 50u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

xdut vdd 0 inp inn vcm out phi1 phi2 fbb ccia
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.include ../spice/ccia.spice

.csparam ramp = {ramp}
.csparam tmax = {min(max(0.2u, ramp/5000), 2u)}

.control
set num_threads=1
save @m.xdut.xbetaref.xp2.msky130_fd_pr__pfet_01v8[id] v(xdut.s) v(xdut.well)

* The largest step grows with a long ramp up to 2 us, since 0.2 us would take 50,000 steps over 10 ms.
* At ss_cold with FBB = 1 a 10 ms ramp reads the same start time and S - WELL within 0.2 mV with either step.
let tstop = ramp + 290e-6
let tsettle = ramp + 240e-6
tran 0.1u $&tstop 0 $&tmax uic
let iref = @m.xdut.xbetaref.xp2.msky130_fd_pr__pfet_01v8[id]
let bias = v(xdut.s) - v(xdut.well)
meas tran bias_max_v max bias
meas tran isettled avg iref from=$&tsettle to=$&tstop

* a reference below half of its lowest design current (0.18 uA at ss_cold) has not started
if isettled > 0.09u
  meas tran tstart when iref=0.9*isettled cross=last
  let start_us = tstart*1e6
  echo "start_us = $&start_us"
  let after_ramp_us = (tstart - ramp)*1e6
  echo "after_ramp_us = $&after_ramp_us"
else
  echo "reference current after 250 us is $&isettled A, under the 0.09 uA floor: no start"
end
echo "bias_max_v = $&bias_max_v"
.endc
.end
