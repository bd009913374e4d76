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

* middlebrook double injection, since the well side is not light against bulkgen's output
ac dec 40 10 10meg
let tv = -v(genout)/v(genin)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 10meg
let ti = -i(vinj)/(1 - i(vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)

* exactly one 0 dB crossing between 1 kHz and 100 kHz, around the expected 10 kHz
let band = (frequency ge 1k) and (frequency le 100k)
let above = tdb gt 0
let edges = band[1,length(band)-1] * abs(above[1,length(above)-1] - above[0,length(above)-2])
let crossings = mean(edges)*length(edges)
meas ac fcross when tdb=0 cross=1
meas ac phcross find tph at=fcross
let dc_db = tdb[0]
let fcross_khz = fcross/1e3

* lag taken in (0, 360] degrees, so that a loop already past -180 reads a negative margin
let pm_deg = 180 + phcross - 360*(floor(phcross/360) + 1)
if crossings = 1
  echo "pm_deg = $&pm_deg"
  echo "fcross_khz = $&fcross_khz"
  echo "dc_gain_db = $&dc_db"
else
  echo "loop gain crosses 0 dB $&crossings times between 1 kHz and 100 kHz: no margin printed"
end
.endc
.end
