CCIA loopgain: OTA phase margin in unity feedback with the choppers static, and the 40 dB loop's margin
.param dcm = 0
.include static.inc
.include ../spice/ccia.spice

* unity loop: OUT back to the inverting gate through the injection sources
* the 1e12 H fixture only fixes the dc point of the 40 dB run, and is shorted by rloop before that
rloop xdut.vgn lp 1
vinj lp out dc 0 ac 1
iinj 0 lp dc 0 ac 0
lfix out xdut.vgn 1e12

.control
set num_threads=1
op
echo "vcm_v = $&v(vcm)"
alter vsigp acmag = 0

* middlebrook double injection, since the gate side (Cin) is not light against the output
ac dec 40 10 10meg
let tv = -v(out)/v(lp)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 10meg
let ti = -i(vinj)/(1 - i(vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)

* exactly one 0 dB crossing between 0.3 and 3 times the expected 200 kHz
let band = (frequency ge 60k) and (frequency le 600k)
let above = tdb gt 0
let edges = band[1,length(band)-1] * abs(above[1,length(above)-1] - above[0,length(above)-2])
let crossings = mean(edges)*length(edges)
meas ac fcross when tdb=0 cross=1
meas ac phcross find tph at=fcross

* lag taken in (0, 360] degrees, so that a loop already past -180 reads a negative margin
let pm_deg = 180 + phcross - 360*(floor(phcross/360) + 1)
if crossings = 1
  echo "pm_deg = $&pm_deg"
else
  echo "loop gain crosses 0 dB $&crossings times between 60 kHz and 600 kHz: no margin printed"
end

* the 40 dB loop: T40 = T/G(10 Hz), a feedback factor about 5 % high since it leaves out Cp/Cin
alter rloop = 1e15
alter iinj acmag = 0
alter vsigp acmag = 1
ac dec 40 10 10meg
let g = v(out)/v(sigp)
let t40 = ac2.t/mag(g[0])
let t40db = db(t40)
let t40ph = 180/pi*cph(t40)
meas ac f40 when t40db=0 cross=1
meas ac ph40 find t40ph at=f40
let pm40_deg = 180 + ph40 - 360*(floor(ph40/360) + 1)
echo "pm40_deg = $&pm40_deg"
.endc
.end
