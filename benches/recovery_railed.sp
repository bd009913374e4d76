CCIA recovery_railed: chopped run from a railed start, gate error over the first milliseconds
.param span = 3m
.option abstol=1e-16 gmin=1e-18

* supply, sensor and system sources as in chopped.inc, without its balanced start
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 10k
vsigp sigp 0 {vdd/2}
vsign sign 0 {vdd/2}
rsp sigp inp 1k
rsn sign inn 1k
vfbb fbbs 0 {fbb*vdd}
rfbb fbbs fbb 1k
vphi1 phi1s 0 pulse({vdd} 0 24.78u 10n 10n 25.2u 50u)
vphi2 phi2s 0 pulse(0 {vdd} 24.99u 10n 10n 24.78u 50u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k
xdut vdd 0 inp inn vcm out phi1 phi2 fbb ccia
.include ../spice/ccia.spice

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* railed start as in recovery_gates: gates held at VCM while the operating point is solved,
* VGN 20 uV high, so OUT rails low
.ic v(xdut.vgp)={vdd/2} v(xdut.vgn)={vdd/2+20u}

* settle idle: its detector and timer latch, and a failed operating point would leave them anywhere
.ic v(xdut.xsettle.t)={vdd} v(xdut.xsettle.y)=0

* ripple-reduction loop held at zero correction while the operating point is solved, as in chopped.inc
.ic v(xdut.zero)={vdd}
.csparam span = {span}

.control
set num_threads=1
save v(out) v(vcm) v(xdut.vgp) v(xdut.vgn)
tran 0.1u $&span 0 0.5u
let gate = v(xdut.vgn) - v(xdut.vgp)
let outref = v(out) - v(vcm)
meas tran out_at_zero find v(out) at=0

* averages over ten whole chopping periods
meas tran gate_1 avg gate from=0.5m to=1m
meas tran gate_2 avg gate from=1.5m to=2m
meas tran gate_3 avg gate from=2.5m to=3m
meas tran out_3 avg outref from=2.5m to=3m
meas tran ripple_3 pp v(out) from=2.5m to=3m
let gate_1_uv = gate_1*1e6
let gate_2_uv = gate_2*1e6
let gate_3_uv = gate_3*1e6
let out_mv = out_3*1e3
let ripple_mv = ripple_3*1e3
echo "out_start_v = $&out_at_zero"
echo "gate_1_uv = $&gate_1_uv"
echo "gate_2_uv = $&gate_2_uv"
echo "gate_3_uv = $&gate_3_uv"
echo "out_mv = $&out_mv"
echo "ripple_mv = $&ripple_mv"
linearize gate outref
wrdata railed.txt gate outref
.endc
.end
