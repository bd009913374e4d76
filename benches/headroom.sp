CCIA headroom: margin of every stacked device over its saturation voltage, and the input pair's gm
.param dcm = 0.05
.include static.inc
.include ../spice/ccia.spice
lfix out xdut.vgn 1e12

.control
set num_threads=1

* VCM at VDD/2 + dcm, by default the top of its range, the least room for the tail
op
echo "vcm_v = $&v(vcm)"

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
* the pair's fingers, found among inpair's fourteen drawn devices by their gate and body voltages
let gate_drive = abs(v(xdut.vgp) - v(xdut.s))
let body_drive = abs(v(xdut.well) - v(xdut.s))
let fingers = 0
let margin_pair = 10
let gm_pair = 0
let id_pair = 0
let cgg_pair = 0
let k = 0
while k < 14
  set index = "$&k"
  set finger = "m.xdut.xpair.x{$index}.msky130_fd_pr__pfet_01v8_lvt"
  let gate_error = abs(abs(@{$finger}[vgs]) - gate_drive)
  let body_error = abs(abs(@{$finger}[vbs]) - body_drive)
  if gate_error < 2m & body_error < 1m
    let fingers = fingers + 1
    let margin = abs(@{$finger}[vds]) - abs(@{$finger}[vdsat])
    if margin < margin_pair
      let margin_pair = margin
    end
    let gm_pair = gm_pair + @{$finger}[gm]
    let id_pair = id_pair + abs(@{$finger}[id])
    let cgg_pair = cgg_pair + @{$finger}[cgg]
  end
  let k = k + 1
end
echo "pair_fingers = $&fingers"
if fingers = 8
  let margin_pair_mv = 1e3*margin_pair
  echo "margin_pair_mv = $&margin_pair_mv"
end

let stage20 = abs(@m.xdut.xstage2.xcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xstage2.xcs.msky130_fd_pr__nfet_01v8[vdsat])
let margin_stage2_mv = 1e3*stage20
echo "margin_stage2_mv = $&margin_stage2_mv"
let load0 = abs(@m.xdut.xstage2.xload1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xstage2.xload1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_load_mv = 1e3*load0
echo "margin_load_mv = $&margin_load_mv"
let tail_vdsat_mv = 1e3*abs(@m.xdut.xfold.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
echo "tail_vdsat_mv = $&tail_vdsat_mv"

* input pair, one side: half of the eight fingers
if fingers = 8
  let gm_pair_us = gm_pair/2*1e6
  let gm_id_pair = gm_pair/id_pair
  let cgg_pair_ff = cgg_pair/2*1e15
  echo "gm_pair_us = $&gm_pair_us"
  echo "gm_id_pair = $&gm_id_pair"
  echo "cgg_pair_ff = $&cgg_pair_ff"
end
.endc
.end
