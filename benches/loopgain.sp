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

* middlebrook double injection, since the gate side (Cin) is not light against the output;
* exactly one 0 dB crossing between 60 kHz and 600 kHz, about 290 kHz at tt
set loop_load = lp
set loop_drive = out
set loop_fmin = 60k
set loop_fmax = 600k
.include double_injection.inc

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
