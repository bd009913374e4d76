.subckt fold VDD VSS S XP XN AP AN YP YN ZP ZN O1 VBP VBN VBNC VBPC
* tail, 9 units of the reference's 0.25 uA pfet: 2 uA for the pair and one unit for bulkgen's pull-up,
* which takes about 0.19 uA from S
xtail1 S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xtail2 S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xtail3 S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xtail4 S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xtail5 S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xtail6 S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xtail7 S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xtail8 S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xtail9 S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* sinks, 5 units (1.25 uA): pair current plus the 0.25 uA folded branch
* unit fingers, since a wider finger has a lower threshold than the unit
* each finger is two 1.6/20 in series with the parallel fingers sharing the middle node,
* for 4x the unit's area at its W/L
* the sinks are chopped and lead the noise by their thermal noise, 46 nV/rtHz input-referred
* at 20 kHz and 45 at 100 kHz at tt, against 12 and 6 nV/rtHz of 1/f
xsinkp1 XP VBN SP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp2 XP VBN SP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp3 XP VBN SP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp4 XP VBN SP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp5 XP VBN SP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp6 XP VBN SP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp7 XP VBN SP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp8 XP VBN SP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp9 XP VBN SP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp10 XP VBN SP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp11 SP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp12 SP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp13 SP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp14 SP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp15 SP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp16 SP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp17 SP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp18 SP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp19 SP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkp20 SP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn1 XN VBN SN VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn2 XN VBN SN VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn3 XN VBN SN VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn4 XN VBN SN VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn5 XN VBN SN VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn6 XN VBN SN VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn7 XN VBN SN VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn8 XN VBN SN VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn9 XN VBN SN VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn10 XN VBN SN VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn11 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn12 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn13 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn14 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn15 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn16 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn17 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn18 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn19 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38
xsinkn20 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 as=0.46 ad=0.46 ps=4.38 pd=4.38

* nmos cascodes, unchopped: weak inversion for a small saturation voltage,
* L = 4 um so that the drain swing between O1 and X moves their sources less
xcasnp O1 VBNC AP VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcasnn X VBNC AN VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* mirror, chopped by CH4 at YP/YN; low-threshold so X stays above the folding nodes at 1.62 V
* long for low gm against the pair's
xmirp YP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmirn YN X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pmos cascodes, unchopped
* 16/8: the mirror's output conductance passes ZP - ZN to O1 after CH4, and the long channel
* holds off more of O1 against X while the area quarters the threshold mismatch
xcaspp O1 VBPC ZP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xcaspn X VBPC ZN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends fold
