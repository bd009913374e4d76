CCIA rejection: supply and common-mode sines, chopping, output at each frequency referred to the input
.param swap = 0
.param fsupply = {swap > 0.5 ? 1k : 100}
.param fcommon = {swap > 0.5 ? 100 : 1k}
.param asupply = 20m
.param acommon = 100m
.csparam swap = {swap}
.csparam fsupply = {fsupply}
.csparam fcommon = {fcommon}
.csparam asupply = {asupply}
.csparam acommon = {acommon}

* sources of chopped.inc, with a sine on the supply and on both inputs at two frequencies
vdd vdd 0 dc {vdd} sin({vdd} {asupply} {fsupply})
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 10k
vsigp sigp 0 dc {vdd/2} sin({vdd/2} {acommon} {fcommon})
vsign sign 0 dc {vdd/2} sin({vdd/2} {acommon} {fcommon})
rsp sigp inp 1k
rsn sign inn 1k
vfbb fbbs 0 {fbb*vdd}
rfbb fbbs fbb 1k
vphi1 phi1s 0 pulse({vdd} 0 24.78u 10n 10n 25.2u 50u)
vphi2 phi2s 0 pulse(0 {vdd} 24.99u 10n 10n 24.78u 50u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k
xdut vdd 0 inp inn vcm out phi1 phi2 fbb ccia
.ic v(out)={vdd/2} v(xdut.o1)=0.55 v(xdut.zero)={vdd}
.include ../spice/ccia.spice

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save v(out) v(vcm)
tran 1u 11m 0 0.5u

* fourier components over 1 ms to 11 ms, one period of 100 Hz and 200 chopping periods
linearize v(out) v(vcm)
let vout = v(out) - v(vcm)
let win = (time ge 1m) and (time lt 11m)
let ss = win*sin(2*pi*fsupply*time)
let sc = win*cos(2*pi*fsupply*time)
let cs = win*sin(2*pi*fcommon*time)
let cc = win*cos(2*pi*fcommon*time)
let supply_out = 2*sqrt(mean(vout*ss)^2 + mean(vout*sc)^2)/mean(win)
let common_out = 2*sqrt(mean(vout*cs)^2 + mean(vout*cc)^2)/mean(win)

* referred to the input by the gain of 100, rejection in dB
let psrr = 20*log10(asupply/(supply_out/100))
let cmrr = 20*log10(acommon/(common_out/100))
let supply_in_uv = supply_out/100*1e6
let common_in_uv = common_out/100*1e6
if swap > 0.5
  echo "psrr_1khz_db = $&psrr"
  echo "supply_1khz_in_uv = $&supply_in_uv"
  echo "cmrr_100hz_db = $&cmrr"
  echo "common_100hz_in_uv = $&common_in_uv"
else
  echo "psrr_100hz_db = $&psrr"
  echo "supply_100hz_in_uv = $&supply_in_uv"
  echo "cmrr_1khz_db = $&cmrr"
  echo "common_1khz_in_uv = $&common_in_uv"
end
.endc
.end
