.subckt rrl VDD VSS OUT VCM XP XN P1 P1B P2 P2B VBP VBN ZERO
* sense, with a matching dummy from VCM
* rs low-passes the slope current by about 4 us, so that an adc kick just before a clock edge
* is spread over the edge instead of being demodulated with the wrong sign
xcs OUT SR sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF
xrs SR SA VSS sky130_fd_pr__res_high_po w=0.35 l=1077 $ 1 Mohm
xcd VCM DR sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xrd DR SB VSS sky130_fd_pr__res_high_po w=0.35 l=1077

* transimpedance, one per side
* SA is held by a common-source pfet and a low-threshold pfet follower from TA back onto it, so the
* slope current never meets a switch. Rt is 1/gm of the follower at 0.76 nA (58 Mohm at tt), which
* tracks the reference as the integrator and the correction pair do.
xama TAH SA VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ wide, so SA stays high enough for the follower at ss_cold
xamb TBH SB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xloada1 TA VR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ three units of VR, 88 nA: TA must slew back within a phase
xloada2 TA VR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xloada3 TA VR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xloadb1 TB VR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xloadb2 TB VR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xloadb3 TB VR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfa VSS TA SA SA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfb VSS TB SB SB sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pull-up for slope currents beyond the follower's bias
* The class-A follower only sinks, and a larger current out of SA used to rail TA for most of the
* next phase. The diode lifts TAH above TA, and the nfet sources into SA once TA has risen
* about 0.2 V; at rest it is 0.2 V short of conducting (3 pA at tt).
xda TA TA TAH TAH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdb TB TB TBH TBH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xga VDD TAH SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgb VDD TBH SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42

* follower bias, twelve in series for 0.76 nA at tt
xsa1 SA1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsa2 SA2 VBP SA1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsa3 SA3 VBP SA2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsa4 SA4 VBP SA3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsa5 SA5 VBP SA4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsa6 SA6 VBP SA5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsa7 SA7 VBP SA6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsa8 SA8 VBP SA7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsa9 SA9 VBP SA8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsa10 SA10 VBP SA9 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsa11 SA11 VBP SA10 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsa12 SA VBP SA11 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb1 SB1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb2 SB2 VBP SB1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb3 SB3 VBP SB2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb4 SB4 VBP SB3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb5 SB5 VBP SB4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb6 SB6 VBP SB5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb7 SB7 VBP SB6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb8 SB8 VBP SB7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb9 SB9 VBP SB8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb10 SB10 VBP SB9 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb11 SB11 VBP SB10 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsb12 SB VBP SB11 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* reference gate of the correction pair, and the loads' gate
xrefp VR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrefn VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* demodulator, make-before-break like CH2
* with both clocks low all four conduct, DA equals DB and the integrator holds its state
xdaan TA P2B DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdaap TA P2 DA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdbbn TB P2B DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdbbp TB P2 DB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdabn TA P1B DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdabp TA P1 DB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdban TB P1B DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdbap TB P1 DA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* integrator, gm-C at 1.8 nA
* cint sits between VI and VR, so the diode's noise on VR leaves VI - VR alone
xit1 IT1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xit2 IT2 VBP IT1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xit3 IT3 VBP IT2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xit4 IT4 VBP IT3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xit5 IT VBP IT4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xia M DA IT VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long, its offset over Cs Rt sets the residual triangle
xib VI DB IT VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xma M M VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmb VI M VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcint1 VI VR sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 2 x 9.8 pF
xcint2 VI VR sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xzero VI ZERO VR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ zero correction while settle acts

* correction pair into the folding nodes, ahead of CH2
* 177 nA of tail at tt and 136 nA at ss_cold, for the +-100 nA range; 1.5 Mohm a side keeps its
* noise current low, and the tail's noise is common to XP and XN
xct CT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xrha CT CA VSS sky130_fd_pr__res_high_po w=0.35 l=1615
xrhb CT CB VSS sky130_fd_pr__res_high_po w=0.35 l=1615
xca XP VI CA CA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcb XN VR CB CB sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* the pair's common-mode current taken back out of the folding nodes, so the cascodes keep their
* current; a third of a sink unit each, long so that their noise stays under the sinks'
xka1 XP VBN KA1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xka2 KA1 VBN KA2 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xka3 KA2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xkb1 XN VBN KB1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xkb2 KB1 VBN KB2 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xkb3 KB2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
.ends rrl
