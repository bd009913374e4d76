CCIA recovery_cmstep: chopped gain, well bias and headroom right after a step of the input common mode
.param step = 0
.include chopped.inc
.include ../spice/ccia.spice
.csparam step = {step}

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* common-mode step of 1 us at 0.5 ms, then +-2.5 mV on each input from 1 ms and 2 ms
vcmstep cmstep 0 pwl(0 {vdd/2} 0.5m {vdd/2} 0.501m {vdd/2+step})
vsigp sigp cmstep pwl(0 0 1m 0 1.01m 2.5m 2m 2.5m 2.01m -2.5m)
vsign sign cmstep pwl(0 0 1m 0 1.01m -2.5m 2m -2.5m 2.01m 2.5m)

.control
set num_threads=1
save v(out) v(vcm) v(xdut.vgp) v(xdut.vgn) v(xdut.s) v(xdut.well)
save @m.xdut.xfold.xtail1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xfold.xtail1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xfold.xsinkp1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold.xsinkp1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xfold.xsinkn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold.xsinkn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xfold.xcasnp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold.xcasnp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xfold.xcasnn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold.xcasnn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xfold.xmirp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xfold.xmirp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xfold.xmirn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xfold.xmirn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xfold.xcaspp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xfold.xcaspp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xfold.xcaspn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xfold.xcaspn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xpair.xa1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpair.xa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xpair.xb1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpair.xb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xstage2.xcs.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xstage2.xcs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xstage2.xload1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xstage2.xload1.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.1u 3m 0 0.5u

* averages over ten whole chopping periods, eight for the gates and margins
let gates = (v(xdut.vgp) + v(xdut.vgn))/2
meas tran gates_before avg gates from=0m to=0.5m
meas tran gates_after avg gates from=0.6m to=1m
meas tran vpos avg v(out) from=1.5m to=2m
meas tran vneg avg v(out) from=2.5m to=3m
let bias = v(xdut.s) - v(xdut.well)
meas tran biasavg avg bias from=2.5m to=3m
meas tran bias_max max bias from=0.5m to=3m
meas tran bias_min min bias from=0.5m to=3m

* OUT still moving at the end of the first window means the loop has not settled
meas tran pos_early avg v(out) from=1.5m to=1.6m
meas tran pos_late avg v(out) from=1.9m to=2m

let gate_shift_mv = (gates_after - gates_before)*1e3
let gain_db = 20*log10((vpos - vneg)/10m)
let settling_mv = (pos_late - pos_early)*1e3
echo "gate_shift_mv = $&gate_shift_mv"
if abs(step) > 1m
  let attenuation = (gates_after - gates_before)/step
  echo "attenuation = $&attenuation"
end
echo "gain_db = $&gain_db"
echo "settling_mv = $&settling_mv"
echo "bias_v = $&biasavg"
echo "bias_max_v = $&bias_max"
echo "bias_min_v = $&bias_min"

* margins over their saturation voltage between the step and the signal, OUT at VCM as in the
* headroom bench, the smaller of the two sides where there are two
let margin = abs(@m.xdut.xfold.xtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfold.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran tail avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xfold.xsinkp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xsinkp1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran sink0 avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xfold.xsinkn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xsinkn1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran sink1 avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xfold.xcasnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xcasnp.msky130_fd_pr__nfet_01v8[vdsat])
meas tran casn0 avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xfold.xcasnn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xcasnn.msky130_fd_pr__nfet_01v8[vdsat])
meas tran casn1 avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xfold.xmirp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfold.xmirp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran mirror0 avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xfold.xmirn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfold.xmirn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran mirror1 avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xfold.xcaspp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfold.xcaspp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran casp0 avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xfold.xcaspn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfold.xcaspn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran casp1 avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xpair.xa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpair.xa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran pair0 avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xpair.xb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpair.xb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran pair1 avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xstage2.xcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xstage2.xcs.msky130_fd_pr__nfet_01v8[vdsat])
meas tran stage2 avg margin from=0.6m to=1m
let margin = abs(@m.xdut.xstage2.xload1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xstage2.xload1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran load avg margin from=0.6m to=1m

let margin_tail_mv = 1e3*tail
let margin_sink_mv = 1e3*(sink0 + sink1 - abs(sink0 - sink1))/2
let margin_casn_mv = 1e3*(casn0 + casn1 - abs(casn0 - casn1))/2
let margin_mirror_mv = 1e3*(mirror0 + mirror1 - abs(mirror0 - mirror1))/2
let margin_casp_mv = 1e3*(casp0 + casp1 - abs(casp0 - casp1))/2
let margin_pair_mv = 1e3*(pair0 + pair1 - abs(pair0 - pair1))/2
let margin_stage2_mv = 1e3*stage2
let margin_load_mv = 1e3*load
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_sink_mv = $&margin_sink_mv"
echo "margin_casn_mv = $&margin_casn_mv"
echo "margin_mirror_mv = $&margin_mirror_mv"
echo "margin_casp_mv = $&margin_casp_mv"
echo "margin_pair_mv = $&margin_pair_mv"
echo "margin_stage2_mv = $&margin_stage2_mv"
echo "margin_load_mv = $&margin_load_mv"
.endc
.end
