.subckt inpair VGP VGN S DP DN WELL VFOLD VSS
* VSS is the substrate ring around the well; no schematic device connects to it
* input pair, low-threshold pfet in its own n-well (WELL)
* 1 uA a side near IC = 1: 4 x 14/2 a side gives gm ~ 18 uS, gm/Id ~ 18 /V
* L = 2 um keeps the low-threshold bin; shorter bins sit ~0.2 V higher
* fingers interleaved ABBA BAAB in the drawn cell, one instance each
xa1 MIDP VGP S WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xb1 MIDN VGN S WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xb2 MIDN VGN S WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xa2 MIDP VGP S WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xb3 MIDN VGN S WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xa3 MIDP VGP S WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xa4 MIDP VGP S WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xb4 MIDN VGN S WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58

* end dummies: every terminal on S, since a dummy on VDD in a well at S - 0.3 V would be forward biased by ~0.8 V
xd1 S S S WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xd2 S S S WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58

* cascodes, gates on VFOLD (I*RF), so the pair's drains sit a Vsg above the folding nodes
* CH2 hands XP and XN the few mV between AP and AN that the unchopped nmos cascodes leave, and
* without these the pair's output conductance would turn that step into offset after CH2
xca1 DP VFOLD MIDP WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xcb1 DN VFOLD MIDN WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xcb2 DN VFOLD MIDN WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xca2 DP VFOLD MIDP WELL sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
.ends inpair
