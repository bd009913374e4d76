CCIA noise: input noise estimate from .noise on the static signal path
.param dcm = 0
.include static.inc
.include ../spice/ccia.spice

* dc loop fixture: 1e12 H from OUT to the inverting gate, a notch with Cfb near 0.5 Hz
lfix out xdut.vgn 1e12

.control
set num_threads=1
set sqrnoise
set filetype=ascii
noise v(out) vsigp dec 50 10 300k 1
setplot noise1
write noise.raw
.endc
.end
