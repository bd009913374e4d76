CCIA kick: sar adc sample taken 0.1 us before a clock edge, triangle recovery with the loop in
.include chopped.inc
.include ../spice/ccia.spice

vsigp sigp 0 {vdd/2}
vsign sign 0 {vdd/2}

* sar adc input: 1 kohm, a sampling gate and 5 pF of MIM discharged to 0 V
* the gate closes at 749.68 us, 0.1 us before the phase change at 749.78 us, and stays closed
radc out adc 1k
vsamp samp 0 pwl(0 0 749.68u 0 749.69u {vdd})
vsampb sampb 0 pwl(0 {vdd} 749.68u {vdd} 749.69u 0)
xsn adc samp cs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp adc sampb cs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vrst rst 0 pwl(0 {vdd} 740u {vdd} 740.01u 0)
xrst cs rst 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
save v(out)
tran 0.1u 3m 0 0.5u

meas tran outbefore avg v(out) from=0.65m to=0.74968m
meas tran outmin min v(out) from=0.74968m to=0.85m
let kick_mv = (outbefore - outmin)*1e3
echo "kick_mv = $&kick_mv"

linearize v(out)
wrdata out.txt v(out)
.endc
.end
