CCIA bandwidth: chopped gain at 1 kHz over the DC gain
.include chopped.inc
.include ../spice/ccia.spice

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* inputs at the common mode while the operating point is solved, then +-4 mV steps for the dc gain
* from 20 us and a 4 mV sine at 1 kHz from 1.6 ms
vstepp sigp sinp pwl(0 {vdd/2} 20u {vdd/2} 21u {vdd/2+2m} 0.8m {vdd/2+2m} 0.81m {vdd/2-2m} 1.6m {vdd/2-2m} 1.61m {vdd/2})
vstepn sign sinn pwl(0 {vdd/2} 20u {vdd/2} 21u {vdd/2-2m} 0.8m {vdd/2-2m} 0.81m {vdd/2+2m} 1.6m {vdd/2+2m} 1.61m {vdd/2})
vsinp sinp 0 sin(0 2m 1k 1.6m)
vsinn sinn 0 sin(0 -2m 1k 1.6m)

.control
set num_threads=1
save v(out)
tran 0.1u 3.6m 0 0.5u
meas tran vpos avg v(out) from=0.6m to=0.8m
meas tran vneg avg v(out) from=1.4m to=1.6m
let gain_dc = (vpos - vneg)/8m

* fourier amplitude over the last sine period (20 chopping periods)
linearize v(out)
let win = (time ge 2.6m) and (time lt 3.6m)
let ws = win*sin(2*pi*1k*(time - 1.6m))
let wc = win*cos(2*pi*1k*(time - 1.6m))
let vs = 2*mean(v(out)*ws)/mean(win)
let vc = 2*mean(v(out)*wc)/mean(win)
let gain_ac = sqrt(vs^2 + vc^2)/4m
let rel_1khz_db = 20*log10(gain_ac/tran1.gain_dc)
echo "rel_1khz_db = $&rel_1khz_db"

* -3 dB frequency of a single pole through the 1 kHz point
let excess = 10^(-rel_1khz_db/10) - 1
if excess > 0
  let f3db_hz = 1k/sqrt(excess)
  echo "f3db_hz = $&f3db_hz"
else
  echo "no roll-off at 1 kHz ($&rel_1khz_db dB): no f3db_hz printed"
end
.endc
.end
