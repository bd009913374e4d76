CCIA recovery_gates: gate error after a railed start, choppers static and OUT held at VCM
* The pseudo-resistors carry femtoamperes at ss_cold, so abstol and gmin sit below them.
* An abstol of 1e-18 fails the operating point at ss_cold.
* Gear integration, since trapezoidal rings by a few uV on the gates over steps of a tenth of
* their time constant.
.option abstol=1e-16 gmin=1e-18 method=gear
.param dcm = 0
.include static.inc
.include ../spice/ccia.spice

* railed start: the gates are held at VCM while the operating point is solved, VGN 20 uV high,
* so OUT rails low, the rail farther from VCM
.ic v(xdut.vgp)={vdd/2} v(xdut.vgn)={vdd/2+20u}

* OUT is then held at VCM within 1 us, where the chopped loop holds its average
vhold hold 0 {vdd/2}
vclose close 0 pwl(0 0 1u 1)
bhold out hold i = (v(out) - v(hold))*v(close)
.csparam middle = {vdd/2}

.control
set num_threads=1
save v(out) v(xdut.vgp) v(xdut.vgn)

* the run doubles from 10 ms until the gate error has fallen under a hundredth
let span = 10m
let remaining = 1
while remaining > 0.01
  let step = span/1e4
  let largest = span/500
  tran $&step $&span 0 $&largest
  let gate = v(xdut.vgn) - v(xdut.vgp)
  let remaining = gate[length(gate) - 1]/gate[10]
  let span = span*2
end

* Cin is 100 Cfb of identical units, so OUT's return from the rail gives the gates' attenuation
meas tran out_at_zero find v(out) at=0
meas tran gate_start find gate at=0
meas tran gate_jump find gate at=3u
let attenuation = 100*(gate_jump - gate_start)/(middle - out_at_zero)
let error_uv = gate/attenuation*1e6
meas tran error_at_start find error_uv at=3u

* gate error at the middle of the windows of recovery_railed
meas tran gate_1 find gate at=0.75m
meas tran gate_2 find gate at=1.75m
meas tran gate_3 find gate at=2.75m
let gate_1_uv = gate_1*1e6
let gate_2_uv = gate_2*1e6
let gate_3_uv = gate_3*1e6

* The last two decades are extended with the time constant of the decade from 1 mV to 100 uV,
* since below about 30 uV the gates reach the floor left by ngspice's reltol of 0.9 V, and a
* tighter reltol stalls the run.
meas tran under_1000 when error_uv=1000 fall=1
meas tran under_100 when error_uv=100 fall=1
let tau_s = (under_100 - under_1000)/log(10)
let t10_s = under_100 + tau_s*log(10)
let t1_s = under_100 + tau_s*log(100)
echo "out_start_v = $&out_at_zero"
echo "attenuation = $&attenuation"
echo "error_start_uv = $&error_at_start"
echo "gate_1_uv = $&gate_1_uv"
echo "gate_2_uv = $&gate_2_uv"
echo "gate_3_uv = $&gate_3_uv"
echo "tau_s = $&tau_s"
echo "t100_s = $&under_100"
echo "t10_s = $&t10_s"
echo "t1_s = $&t1_s"
wrdata gates.txt error_uv
.endc
.end
