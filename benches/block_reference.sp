CCIA block_reference: the reference alone starting from 0 V, without the capacitance of the amplifier it biases
* In the whole amplifier settle's tie couples VBP into the second stage's 4 pF while the supply
* rises, and that alone starts the reference; this bench shows that the start-up device does.
.param ramp = 10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
xdut vdd 0 vbp vbn vbnc vbpc vfold ib betaref
.include ../spice/betaref.spice

.csparam ramp = {ramp}

.control
set num_threads=1
save @m.xdut.xp2.msky130_fd_pr__pfet_01v8[id]
let tstop = ramp + 290e-6
let tsettle = ramp + 240e-6
tran 0.1u $&tstop 0 0.2u uic
let iref = @m.xdut.xp2.msky130_fd_pr__pfet_01v8[id]
meas tran isettled avg iref from=$&tsettle to=$&tstop

* a reference below half of its lowest design current (0.18 uA at ss_cold) has not started
if isettled > 0.09u
  meas tran tstart when iref=0.9*isettled cross=last
  let start_us = tstart*1e6
  echo "start_us = $&start_us"
else
  echo "reference current after 250 us is $&isettled A, under the 0.09 uA floor: no start"
end
.endc
.end
