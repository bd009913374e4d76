.subckt stage2 VDD VSS O1 OUT VBP PG
* common source, 1.5 uA; gm2 ~ 33 uS puts p2 near 3.5 GBW into the 5 pF ADC load
* its Vgs (~0.55 V) sets O1, which must stay above the folding nodes plus the cascode's saturation
xcs OUT O1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* load, 6 units of the reference's 0.25 uA pfet, gate on PG
xload1 OUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xload2 OUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xload3 OUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xload4 OUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xload5 OUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xload6 OUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* miller compensation, 4 x 2.47 pF with a nulling resistor of ~1.5/gm2
xcc1 O1 CZ sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc2 O1 CZ sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc3 O1 CZ sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc4 O1 CZ sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xrz CZ OUT VSS sky130_fd_pr__res_high_po w=1 l=140

* quasi-floating gate: O1 swings the load's gate through CAB, so the load sources
* the charge of an ADC kick; a back-to-back pfet pseudo-resistor holds its dc at VBP
xcab O1 PG sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xqa VBP VBP QM QM sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xqb PG PG QM QM sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends stage2
