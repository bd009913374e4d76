.subckt settle VDD VSS VBP VCM VGP VGN PG OUT OF FP FN INP INN CP CN ZERO

* supply detector
* The trip is two low-threshold Vgs plus I*R at the reference's PTAT current, so the
* diodes' fall with temperature and the drop's rise cancel: about 1.4 V at every corner,
* where two bare Vgs would spread by 0.3 V.
* A resistor in the drop, shorted once the supply is good, gives 25 mV to 33 mV of hysteresis
* (block_settle, slow ramps), so a supply that dwells at the trip does not chatter.
xsource X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ half a reference unit, 0.17 uA at tt
xhyst X H VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ hysteresis: about 30 mV more drop until the supply is good
xbypass X GOODB H VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ shorts xhyst once the supply is good; at X, near VDD, it has a volt of gate drive
xdrop1 H D1 VSS sky130_fd_pr__res_high_po w=0.35 l=1150 $ 4.6 mm in four pieces, about 0.7 V at tt
xdrop2 D1 D2 VSS sky130_fd_pr__res_high_po w=0.35 l=1150
xdrop3 D2 D3 VSS sky130_fd_pr__res_high_po w=0.35 l=1150
xdrop4 D3 A VSS sky130_fd_pr__res_high_po w=0.35 l=1150
xdiode1 A A B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdiode2 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* the stack's current against half of the source: Y falls once xsource saturates
xcopy Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xthreshold Y VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ half of xsource: at three quarters one mismatch sample in ten at tt read the full supply as low
xfilter Y VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: the load gate's tie couples O1's swings into VBP, and Y must not reset the timer on them
xgoodp GOOD Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgoodn GOOD Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgoodbp GOODB GOOD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgoodbn GOODB GOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* timer, held at 0 V until the supply is good
* Without reference current it never runs, so the ties hold through the whole ramp.
xcharge1 C1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ twelve in series for about 0.85 nA at tt, where the narrow channel runs several times the unit's density
xcharge2 C2 VBP C1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcharge3 C3 VBP C2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcharge4 C4 VBP C3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcharge5 C5 VBP C4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcharge6 C6 VBP C5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcharge7 C7 VBP C6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcharge8 C8 VBP C7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcharge9 C9 VBP C8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcharge10 C10 VBP C9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcharge11 C11 VBP C10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcharge12 T VBP C11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xreset T GOODB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, so its leakage at 85 C stays well under the charge current
xtimer T VSS sky130_fd_pr__cap_mim_m3_1 w=57 l=57 $ 6.5 pF, so the gates are released after the rest of a 10 ms ramp from the trip
xlatch T LA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ takes T to VDD after the last release, so no skewed inverter idles half on; xreset overrides it

* releases at three thresholds of T: the gate ties, then the input and feedback joins, then the load gate
xtiep TA T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ skewed low
xtien TA T VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtiebp TIEB TA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xtiebn TIEB TA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xholdp HA T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ balanced
xholdn HA T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xholdbp HOLDB HA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xholdbn HOLDB HA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xholdp2 HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xholdn2 HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xloadp LA T VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ skewed high
xloadn LA T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xloadbp LOADB LA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xloadbn LOADB LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* loop reset, released from LOADB, so the integrator is let go last
xzerop ZERO LOADB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42
xzeron ZERO LOADB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak, so ZERO falls only after LOADB has risen

* gate ties to VCM
* One low-threshold pfet each, its well on VCM: the gate-side junction then ties the gate to
* VCM as the pseudo-resistor does, where a transmission gate's junctions to VDD and VSS would
* pull it toward mid-supply. Its gate at 0 V turns it on with VCM of gate drive.
xgp VGP TIEB VCM VCM sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn VGN TIEB VCM VCM sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42

* load gate tie to VBP, released once the closed loop has put O1 back at its operating point
* Likewise one low-threshold pfet with its well on VBP. Its gate drive is VBP itself, 0.55 V at
* ss_cold, so it is weak there, but it only has to hold PG against O1's slow moves while settling.
xpg PG LOADB VBP VBP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42

* input join: the other two paths of chop_in, so that all four conduct in either phase
* The bridge of four equal switches holds CP and CN at the inputs' mean whatever the sources,
* where a short from CP to CN alone would leave them split by the 1 kohm source resistors.
xinpcpn INP HOLD CP VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ chop_in's switch size
xinpcpp INP HOLDB CP VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
xinncnn INN HOLD CN VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
xinncnp INN HOLDB CN VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
xinncpn INN HOLD CP VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
xinncpp INN HOLDB CP VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
xinpcnn INP HOLD CN VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
xinpcnp INP HOLDB CN VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58

* feedback opened from OUT, its plates joined, so both sit at VCM through chop_fb
xofn OUT HOLDB OF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xofp OUT HOLD OF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfpfnn FP HOLD FN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfpfnp FP HOLDB FN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends settle
