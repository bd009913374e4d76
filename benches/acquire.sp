CCIA acquire: SAR ADC sampling kick, error of the sample at the end of acquisition
.include chopped.inc
.include ../spice/ccia.spice

* inputs at the common mode while the operating point is solved, +-2.5 mV from 20 us
vsigp sigp 0 pwl(0 {vdd/2} 20u {vdd/2} 21u {vdd/2+2.5m})
vsign sign 0 pwl(0 {vdd/2} 20u {vdd/2} 21u {vdd/2-2.5m})

* sar adc input: 1 kohm, a sampling gate and 5 pF of MIM discharged to 0 V
* one conversion: the gate closes at 1.5 ms onto the discharged capacitor and stays closed
radc out adc 1k
vsamp samp 0 pwl(0 0 1.5m 0 1.50001m {vdd})
vsampb sampb 0 pwl(0 {vdd} 1.5m {vdd} 1.50001m 0)
xsn adc samp cs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp adc sampb cs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vrst rst 0 pwl(0 {vdd} 1.49m {vdd} 1.49001m 0)
xrst cs rst 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reference amplifier on the same sources, its adc gate closed throughout, so its sample tracks
rspr sigp inpr 1k
rsnr sign innr 1k
rvcmr vcms vcmr 10k
rphi1r phi1s phi1r 1k
rphi2r phi2s phi2r 1k
xref vdd 0 inpr innr vcmr outr phi1r phi2r fbb ccia
radcr outr adcr 1k
xsnr adcr vdd csr 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xspr adcr 0 csr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcsr csr 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ic v(outr)={vdd/2} v(xref.o1)=0.55 v(xref.zero)={vdd}

.control
set num_threads=1
save v(out) v(vcm) v(cs) v(csr)
tran 0.1u 1.71m 0 0.2u

* the sample after t of acquisition against the tracking reference at the same instant
let diff = v(cs) - v(csr)
meas tran e10 find diff at=1.51m
meas tran e20 find diff at=1.52m
meas tran e50 find diff at=1.55m
meas tran e100 find diff at=1.60m
meas tran e200 find diff at=1.70m
meas tran outmin min v(out) from=1.5m to=1.6m
meas tran outbefore avg v(out) from=1.4m to=1.5m
meas tran openmax max v(out) from=1m to=1.5m
meas tran openmin min v(out) from=1m to=1.5m
meas tran openavg avg v(out) from=1m to=1.5m
meas tran vcmavg avg v(vcm) from=1m to=1.5m
let err10_uv = e10*1e4
let err20_uv = e20*1e4
let err50_uv = e50*1e4
let err100_uv = e100*1e4
let err200_uv = e200*1e4
let kick_mv = (outbefore - outmin)*1e3
let open_ripple_mv = (openmax - openmin)*1e3
let open_out_mv = (openavg - vcmavg)*1e3
echo "err10_uv = $&err10_uv"
echo "err20_uv = $&err20_uv"
echo "err50_uv = $&err50_uv"
echo "err100_uv = $&err100_uv"
echo "err200_uv = $&err200_uv"
echo "kick_mv = $&kick_mv"
echo "open_ripple_mv = $&open_ripple_mv"
echo "open_out_mv = $&open_out_mv"

* gate open: OUT 0.3 us ahead of each of the twenty phase changes from 1 ms, on the 0.1 us grid
linearize v(out)
let late = vector(20)
let k = 0
while k < 20
  let late[k] = v(out)[10247 + k*250]
  let k = k + 1
end
let open_late_mv = (vecmax(late) - vecmin(late))*1e3
echo "open_late_mv = $&open_late_mv"
.endc
.end
