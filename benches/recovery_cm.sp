CCIA recovery_cm: gates' common mode moved by an input common-mode step, margins and gain with the choppers static
.param step = 0
.param dcm = 0
.include static.inc
.include ../spice/ccia.spice

* the gates are held through 1e12 H fixtures, open at the signal frequencies, and OUT is fed back
* to VGN shifted by the gates' move, so OUT rests at VCM as in the chopped loop
vgate gatecm 0 {vdd/2}
lgate gatecm xdut.vgp 1e12
vshift fix xdut.vgn 0
lfix out fix 1e12
.csparam step = {step}
.csparam supply = {vdd}

.control
set num_threads=1

* attenuation of a common-mode input at the gates, Cin against everything else on them
op
alter vsign acmag = 1
ac lin 1 1k 1k
let attenuation = mag(v(xdut.vgp))
echo "attenuation = $&attenuation"
alter vsign acmag = 0

* the step at the inputs and its share at the gates
let input = supply/2 + step
let shift = attenuation*step
let gate = supply/2 + shift
let fixture = -shift
alter vsigp dc = $&input
alter vsign dc = $&input
alter vgate dc = $&gate
alter vshift dc = $&fixture
op
let gate_shift_mv = 1e3*(v(xdut.vgp) - v(vcm))
let out_mv = 1e3*(v(out) - v(vcm))
let bias_v = v(xdut.s) - v(xdut.well)
echo "gate_shift_mv = $&gate_shift_mv"
echo "out_mv = $&out_mv"
echo "bias_v = $&bias_v"
echo "s_v = $&v(xdut.s)"
* margins, the smaller of the two sides where there are two
let tail0 = abs(@m.xdut.xfold.xtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfold.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_tail_mv = 1e3*tail0
echo "margin_tail_mv = $&margin_tail_mv"
let sink0 = abs(@m.xdut.xfold.xsinkp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xsinkp1.msky130_fd_pr__nfet_01v8[vdsat])
let sink1 = abs(@m.xdut.xfold.xsinkn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xsinkn1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_sink_mv = 1e3*(sink0 + sink1 - abs(sink0 - sink1))/2
echo "margin_sink_mv = $&margin_sink_mv"
let casn0 = abs(@m.xdut.xfold.xcasnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xcasnp.msky130_fd_pr__nfet_01v8[vdsat])
let casn1 = abs(@m.xdut.xfold.xcasnn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xcasnn.msky130_fd_pr__nfet_01v8[vdsat])
let margin_casn_mv = 1e3*(casn0 + casn1 - abs(casn0 - casn1))/2
echo "margin_casn_mv = $&margin_casn_mv"
let mirror0 = abs(@m.xdut.xfold.xmirp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfold.xmirp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mirror1 = abs(@m.xdut.xfold.xmirn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfold.xmirn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_mirror_mv = 1e3*(mirror0 + mirror1 - abs(mirror0 - mirror1))/2
echo "margin_mirror_mv = $&margin_mirror_mv"
let casp0 = abs(@m.xdut.xfold.xcaspp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfold.xcaspp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casp1 = abs(@m.xdut.xfold.xcaspn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfold.xcaspn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_casp_mv = 1e3*(casp0 + casp1 - abs(casp0 - casp1))/2
echo "margin_casp_mv = $&margin_casp_mv"
let pair0 = abs(@m.xdut.xpair.xa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpair.xa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair1 = abs(@m.xdut.xpair.xb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpair.xb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_pair_mv = 1e3*(pair0 + pair1 - abs(pair0 - pair1))/2
echo "margin_pair_mv = $&margin_pair_mv"
let stage20 = abs(@m.xdut.xstage2.xcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xstage2.xcs.msky130_fd_pr__nfet_01v8[vdsat])
let margin_stage2_mv = 1e3*stage20
echo "margin_stage2_mv = $&margin_stage2_mv"
let load0 = abs(@m.xdut.xstage2.xload1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xstage2.xload1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_load_mv = 1e3*load0
echo "margin_load_mv = $&margin_load_mv"
let tail_vdsat_mv = 1e3*abs(@m.xdut.xfold.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
echo "tail_vdsat_mv = $&tail_vdsat_mv"

* closed-loop gain at 100 Hz and 1 kHz, phase 1
ac dec 1 100 1k
let gains = db(v(out))
let gain_db = gains[0]
let rel_1khz_db = gains[1] - gains[0]
echo "gain_db = $&gain_db"
echo "rel_1khz_db = $&rel_1khz_db"
.endc
.end
