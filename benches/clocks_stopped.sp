CCIA clocks_stopped: both clocks held low for 0.2 ms with 2 mV present, OUT's slew and recovery
.include chopped.inc
.include ../spice/ccia.spice

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

vsigp sigp 0 pwl(0 {vdd/2} 20u {vdd/2} 21u {vdd/2+1m})
vsign sign 0 pwl(0 {vdd/2} 20u {vdd/2} 21u {vdd/2-1m})

* the system stops its clocks low from 1.0 ms to 1.2 ms, pulling both pins down behind their 1 kohm
vstop stop 0 pwl(0 0 1m 0 1.00001m {vdd} 1.2m {vdd} 1.20001m 0)
xstop1 phi1 stop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xstop2 phi2 stop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

.control
set num_threads=1
save v(out) v(vcm)
tran 0.1u 3m 0 0.5u

meas tran outstart find v(out) at=1.05m
meas tran outend find v(out) at=1.15m
let stop_slew_v_per_ms = (outend - outstart)/0.1
echo "stop_slew_v_per_ms = $&stop_slew_v_per_ms"

* OUT just before each phase end against its average over the last ten periods
linearize v(out) v(vcm)
let outref = v(out) - v(vcm)
meas tran settled avg outref from=2.5m to=3m
let last = 0
let k = 48
while k < 120
  let error = abs(outref[247 + k*250] - settled)
  if error > 2m
    let last = k
  end
  let k = k + 1
end
let restart_us = (24.7u + last*25u - 1.2m)*1e6
echo "restart_us = $&restart_us"
wrdata out.txt v(out)
.endc
.end
