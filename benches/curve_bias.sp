CCIA curve_bias: S - WELL at the operating point, choppers static and OUT at VCM
.param dcm = 0
.include static.inc
.include ../spice/ccia.spice

* dc loop fixture: 1e12 H from OUT to the inverting gate
lfix out xdut.vgn 1e12

.control
set num_threads=1
op
let bias_v = v(xdut.s) - v(xdut.well)
let s_v = v(xdut.s)
let out_mv = 1e3*(v(out) - v(vcm))
echo "bias_v = $&bias_v"
echo "s_v = $&s_v"
echo "out_mv = $&out_mv"
.endc
.end
