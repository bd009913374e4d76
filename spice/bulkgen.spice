.subckt bulkgen VDD VSS S IB GEN GENSENSE

* reference input
xreference1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five units against one in xcopy; standard threshold, so xcopy leaks nothing into the stack when IB is off
xreference2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xreference3 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xreference4 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xreference5 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcopy top IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ a fifth of IB, 20 nA at 27 C

* bias stack
xstacktop top top bottom VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror unit
xstackbottom bottom bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror unit for xtail and xsink

* vgs over r
xfollower tail top vgs VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ denser than the stack, so vgs sits near 0.33 V and falls about 1 mV/K
xrvgs1 vgs vgs1 VSS sky130_fd_pr__res_high_po w=0.35 l=1060 $ 5.3 mm in five pieces, 62 nA at 27 C
xrvgs2 vgs1 vgs2 VSS sky130_fd_pr__res_high_po w=0.35 l=1060
xrvgs3 vgs2 vgs3 VSS sky130_fd_pr__res_high_po w=0.35 l=1060
xrvgs4 vgs3 vgs4 VSS sky130_fd_pr__res_high_po w=0.35 l=1060
xrvgs5 vgs4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1060

* ptat share of the tail
xtail1 tail bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units, 80 nA at 27 C; xfeedback takes two of them back, so xsense carries the vgs current and two ptat units
xtail2 tail bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail3 tail bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail4 tail bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* error amplifier
xsense1 mirror S shift VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ twice xfeedback
xsense2 mirror S shift VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdrop1 shift shift1 VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 2.5 mm in five pieces; about 100 nA through it plus the body effect of xsense makes 0.30 V, nearly flat over temperature
xdrop2 shift1 shift2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xdrop3 shift2 shift3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xdrop4 shift3 shift4 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xdrop5 shift4 tail VSS sky130_fd_pr__res_high_po w=0.35 l=500
xfeedback drive GENSENSE tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ low threshold keeps tail above vgs at ss and -20 C; GENSENSE is GEN in ccia, a port of its own so that a bench can open the loop
xmirror mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ diode loads on both sides keep drive a low-impedance node, so pullgate and GEN are the only two poles
xload1 drive drive VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload2 drive drive VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* gate driver
xdriver1 pullgate drive VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copies xload one to one
xdriver2 pullgate drive VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xgatesink1 pullgate bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two units against the copy of xfeedback, which fixes xfeedback at 40 nA in balance
xgatesink2 pullgate bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrelease VSS bottom pullgate pullgate sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ with IB off bottom falls to VSS and this pulls pullgate down, so xpullup holds GEN at S; narrow, because at ff_hot with the inputs high it sees 0.8 V in operation

* output
xpullup GEN pullgate S S sky130_fd_pr__pfet_01v8_lvt w=14 l=4 as=4.06 ad=4.06 ps=28.58 pd=28.58 $ sourced from S in a well of its own, so its current follows S and not VDD
xsink1 GEN bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ nine units, 190 nA at 27 C, covers a 150 nA junction load at 85 C
xsink2 GEN bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink3 GEN bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink4 GEN bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink5 GEN bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink6 GEN bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink7 GEN bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink8 GEN bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink9 GEN bottom VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* compensation
* Miller capacitor across xpullup only. A rise of S that lifts GEN through the boot capacitor of
* bulkmux also lifts pullgate by less than S, so xpullup turns further on, never off.
xmiller pullgate GEN sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ 2.4 pF, large enough that pullgate follows GEN down after power-up
xtrack S pullgate sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, holds the gate of xpullup to S during a fall of S
.ends bulkgen
