CCIA powerup: start from 0 V or a supply dip, a 2 mV input present throughout, state after settling
.param ramp = 10u dip = 0 span = 9m
.param supplied = {dip > 0.5 ? 0.62m : ramp}
.param finish = {supplied + span + 0.6m}
.csparam stop = {finish}
.csparam from = {finish - 0.5m}

* supply: a ramp from 0 V, or a dip to 1.3 V from a running part
vramp vdd dipped pwl(0 {dip*vdd} {ramp} {vdd})
vdip dipped 0 pwl(0 0 0.5m 0 0.51m {dip*(1.3 - vdd)} 0.61m {dip*(1.3 - vdd)} 0.62m 0)

* the system's VCM divider and a bridge on their own copy of the supply
vsysramp sys sysdipped pwl(0 {dip*vdd} {ramp} {vdd})
vsysdip sysdipped 0 pwl(0 0 0.5m 0 0.51m {dip*(1.3 - vdd)} 0.61m {dip*(1.3 - vdd)} 0.62m 0)
rvcmtop sys vcm 20k
rvcmbottom vcm 0 20k
rbridgetop sys bridge 2k
rbridgebottom bridge 0 2k
vinp sigp bridge 1m
vinn bridge sign 1m
rsp sigp inp 1k
rsn sign inn 1k
vfbb fbbs 0 pwl(0 {dip*fbb*vdd} {ramp} {fbb*vdd})
rfbb fbbs fbb 1k

* clocks from the supply's end, or running through the dip
vphi1 phi1s 0 pulse(0 {vdd} {(1 - dip)*(ramp + 10u) + 0.1u} 10n 10n 24.78u 50u)
vphi2 phi2s 0 pulse(0 {vdd} {(1 - dip)*(ramp + 10u) + 25.1u} 10n 10n 24.78u 50u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

xdut vdd 0 inp inn vcm out phi1 phi2 fbb ccia
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.include ../spice/ccia.spice

* a running part before the dip: OUT held near its value and settle idle only while the operating point is solved
.ic v(out)={dip*(vdd/2 + 0.2)} v(xdut.o1)={dip*0.55} v(xdut.xsettle.t)={dip*vdd} v(xdut.xsettle.y)=0 v(xdut.zero)={dip*vdd}

.control
set num_threads=1
save i(vramp) v(vdd) v(xdut.xsettle.loadb) v(out) v(vcm) v(xdut.s) v(xdut.well) v(xdut.xsettle.tieb) v(xdut.xsettle.hold)
tran 0.2u $&stop 0 0.5u

* ten whole chopping periods at the end
let outref = v(out) - v(vcm)
meas tran idd avg i(vramp) from=$&from to=$&stop
meas tran outavg avg outref from=$&from to=$&stop
meas tran outpp pp v(out) from=$&from to=$&stop
let bias = v(xdut.s) - v(xdut.well)
meas tran bias_max_v max bias
let tie = 0.5*v(vdd) - v(xdut.xsettle.tieb)
let restart = v(xdut.xsettle.hold) - 0.5*v(vdd)
meas tran tie_off when tie=0 fall=last
meas tran join_off when restart=0 fall=last
let loadgate = 0.5*v(vdd) - v(xdut.xsettle.loadb)
meas tran load_off when loadgate=0 fall=last

let idd_ua = -idd*1e6
let ripple_mv = outpp*1e3
let error_mv = (outavg - 0.2)*1e3
let release_ms = tie_off*1e3
let order_us = (join_off - tie_off)*1e6
echo "idd_ua = $&idd_ua"
echo "ripple_mv = $&ripple_mv"
echo "error_mv = $&error_mv"
echo "bias_max_v = $&bias_max_v"
echo "release_ms = $&release_ms"
echo "order_us = $&order_us"
let load_ms = load_off*1e3
echo "load_ms = $&load_ms"
.endc
.end
