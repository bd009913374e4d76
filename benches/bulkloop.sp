CCIA bulkloop: loop gain of the bulk-bias generator through bulkmux and the pair's well, choppers static
.include ../spice/ccia.spice

* the whole amplifier with GEN opened between bulkgen and bulkmux
.include ccia_genopen.inc

* supply and sources, choppers held in phase 1
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 10k
vsigp sigp 0 {vdd/2}
vsign sign 0 {vdd/2}
rsp sigp inp 1k
rsn sign inn 1k
vfbb fbbs 0 {fbb*vdd}
rfbb fbbs fbb 1k
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

xdut vdd 0 inp inn vcm out phi1 phi2 fbb genout genin ccia_genopen
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
lfix out xdut.vgn 1e12
.include settle_idle.inc

* injection where GEN leaves bulkgen
vinj genin genout dc 0 ac 1
iinj 0 genin dc 0 ac 0

.control
set num_threads=1

* middlebrook double injection, since the well side is not light against bulkgen's output;
* exactly one 0 dB crossing between 1 kHz and 100 kHz, about 12 kHz at tt
set loop_load = genin
set loop_drive = genout
set loop_fmin = 1k
set loop_fmax = 100k
.include double_injection.inc
.endc
.end
