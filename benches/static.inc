* supply, sources and load with the choppers held in phase 1
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2+dcm}
rvcm vcms vcm 10k
vsigp sigp 0 {vdd/2} ac 1
vsign sign 0 {vdd/2}
rsp sigp inp 1k
rsn sign inn 1k
vfbb fbbs 0 {fbb*vdd}
rfbb fbbs fbb 1k
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

xdut vdd 0 inp inn vcm out phi1 phi2 fbb ccia
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.include settle_idle.inc
