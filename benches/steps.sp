CCIA steps: well bias and output recovery after common-mode steps of +0.3 V and -0.3 V at the inputs
.include chopped.inc
.include ../spice/ccia.spice

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* 2 mV held across the inputs, both inputs up 0.3 V at 0.5 ms and back at 1 ms, 10 us edges
vsigp sigp 0 pwl(0 {vdd/2+1m} 0.5m {vdd/2+1m} 0.51m {vdd/2+0.301} 1m {vdd/2+0.301} 1.01m {vdd/2+1m})
vsign sign 0 pwl(0 {vdd/2-1m} 0.5m {vdd/2-1m} 0.51m {vdd/2+0.299} 1m {vdd/2+0.299} 1.01m {vdd/2-1m})

.control
set num_threads=1
save v(out) v(vcm) v(xdut.s) v(xdut.well)
tran 0.1u 1.5m 0 0.2u
let bias = v(xdut.s) - v(xdut.well)
meas tran bias_max_v max bias
echo "bias_max_v = $&bias_max_v"

* recovery: OUT averaged over a sliding chopping period (50 us, 2 us apart) must stay within
* 1 % of the output signal (OUT - VCM) it had in the period before the step
linearize v(out) v(vcm)
let dt = time[1] - time[0]
let period = floor(50u/dt + 0.5)
let starts = vector(2)
let starts[0] = 0.5m
let starts[1] = 1m
let ends = vector(2)
let ends[0] = 1m
let ends[1] = 1.5m
let direction = 0
while direction < 2
  let istep = floor(starts[direction]/dt + 0.5)
  let iend = floor(ends[direction]/dt + 0.5)
  let before = mean(v(out)[istep - period, istep - 1])
  let signal = before - mean(v(vcm)[istep - period, istep - 1])
  let tolerance = 0.01*abs(signal)
  let last_out = istep
  let iclose = istep + period
  while iclose le iend
    let window = mean(v(out)[iclose - period + 1, iclose])
    if abs(window - before) gt tolerance
      let last_out = iclose
    end
    let iclose = iclose + floor(2u/dt + 0.5)
  end
  let recovery_us = (last_out - istep)*dt*1e6
  let recovered = last_out lt iend - period/2
  if direction = 0
    if recovered
      echo "recovery_up_us = $&recovery_us"
    else
      echo "OUT had not recovered from the +0.3 V step by 1 ms: no recovery_up_us"
    end
  else
    if recovered
      echo "recovery_down_us = $&recovery_us"
    else
      echo "OUT had not recovered from the -0.3 V step by 1.5 ms: no recovery_down_us"
    end
  end
  let direction = direction + 1
end
.endc
.end
