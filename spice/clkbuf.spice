.subckt clkbuf VDD VSS PHI1 PHI2 P1 P1B P2 P2B
* pfets are 0.25 um long because at 0.15 um they leak about 50 nA/um at ff, 85 C
* P1 and P1B each see one stage after the sharpened edge S1, an inverter on the
* true side and an always-on transmission gate (0.42/0.25, its delay matched) on the complement side
* driver pfets 3.25/0.25 against nfets 1/0.15 give equal rise and fall into about 150 fF

* phase 1
xn_in1 A1 PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_in1 A1 PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_sharp1 S1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_sharp1 S1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_mid1 B1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_mid1 B1 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_pass1 S1 VDD C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_pass1 S1 VSS C1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_p1 P1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_p1 P1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.25 l=0.25 as=0.9425 ad=0.9425 ps=7.08 pd=7.08
xn_p1b P1B C1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_p1b P1B C1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.25 l=0.25 as=0.9425 ad=0.9425 ps=7.08 pd=7.08

* phase 2
xn_in2 A2 PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_in2 A2 PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_sharp2 S2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_sharp2 S2 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_mid2 B2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_mid2 B2 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_pass2 S2 VDD C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_pass2 S2 VSS C2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_p2 P2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_p2 P2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.25 l=0.25 as=0.9425 ad=0.9425 ps=7.08 pd=7.08
xn_p2b P2B C2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_p2b P2B C2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.25 l=0.25 as=0.9425 ad=0.9425 ps=7.08 pd=7.08

* clock routing to the three choppers
cw_p1 P1 VSS 30f
cw_p1b P1B VSS 30f
cw_p2 P2 VSS 30f
cw_p2b P2B VSS 30f
.ends clkbuf
