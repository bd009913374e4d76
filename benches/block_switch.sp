block_switch: chopper switches, clock buffer, pseudo-resistors and capacitor bank
* the pseudo-resistors carry femtoamperes at ss, -20 C, so gmin must sit far below their conductance
.option gmin=1e-18
.param dcm = 0
.csparam vsup={vdd}
.csparam vmid={vdd/2}

vdd vdd 0 {vdd}
vclk vddclk 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* on-resistance, each instance held in one phase, 1 mV across every switch
vsig sig 0 {vdd/2}
xin1 vdd 0 sig sig rin1p rin1n hi lo lo hi chop_in
xin2 vdd 0 sig sig rin2p rin2n lo hi hi lo chop_in
vin1p sig rin1p 1m
vin1n sig rin1n 1m
vin2p sig rin2p 1m
vin2n sig rin2n 1m
xfb1 vdd 0 sig sig rfb1p rfb1n hi lo lo hi chop_fb
xfb2 vdd 0 sig sig rfb2p rfb2n lo hi hi lo chop_fb
vfb1p sig rfb1p 1m
vfb1n sig rfb1n 1m
vfb2p sig rfb2p 1m
vfb2n sig rfb2n 1m

* on-resistance of ch2 and ch4 at their working points, phase 1
vfold fold 0 0.3
vmirror mirror 0 {vdd-0.3}
xout1 vdd 0 fold fold rch2p rch2n mirror mirror rch4p rch4n hi lo lo hi chop_out
vch2p fold rch2p 1m
vch2n fold rch2n 1m
vch4p mirror rch4p 1m
vch4n mirror rch4n 1m

* pseudo-resistor, the VGP side offset by vpr
vprcm prcm 0 {vdd/2+dcm}
vpr prcm prg 1m
xpr1 prcm prg prcm pseudores

* clocks from the system through 1 kohm, 200 ns dead time at half swing
* phase 1 is held at the operating point, since in the dead time CP and CN float to a level set by leakage
vphi1 phi1s 0 pulse({vdd} 0 24.9u 10n 10n 25.19u 50u)
vphi2 phi2s 0 pulse(0 {vdd} 25.1u 10n 10n 24.79u 50u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k
xclk vddclk 0 phi1 phi2 p1 p1b p2 p2b clkbuf

* input and feedback path as in the amplifier
vinp inps 0 {vdd/2+0.5m}
vinn inns 0 {vdd/2-0.5m}
rinp inps inp 1k
rinn inns inn 1k
vcm vcms 0 {vdd/2+dcm}
rvcm vcms vcm 10k
vout out 0 {vdd/2+dcm+0.3}
xchin vdd 0 inp inn cp cn p1 p1b p2 p2b chop_in
xchfb vdd 0 out vcm fp fn p1 p1b p2 p2b chop_fb
xcap 0 cp cn fp fn vgp vgn capbank
xpr vcm vgp vgn pseudores
* input pair's gate capacitance, estimated
cpairp vgp 0 0.4p
cpairn vgn 0 0.4p

* output chopper between ideal cascode sources and 0.25 uA branches
vcasp casp 0 0.3
vcasn casn 0 0.3
vtopp topp 0 {vdd-0.3}
vtopn topn 0 {vdd-0.3}
ixp vdd xp 0.25u
ixn vdd xn 0.25u
iyp yp 0 0.25u
iyn yn 0 0.25u
cxp xp 0 50f
cxn xn 0 50f
cyp yp 0 50f
cyn yn 0 50f
xchout vdd 0 xp xn casp casn yp yn topp topn p1 p1b p2 p2b chop_out

.control
set num_threads=1
let lo_in = vmid - 0.1
let hi_in = vmid + 0.1
let lo_fb = 0.2
let hi_fb = vsup - 0.2

* largest on-resistance of the four switches at each point
dc vsig 0 $&vsup 0.01
let vcm_v = v(vcm)[0]
echo "vcm_v = $&vcm_v"
let r1 = 1m/abs(i(vin1p))/1e3
let r2 = 1m/abs(i(vin1n))/1e3
let r3 = 1m/abs(i(vin2p))/1e3
let r4 = 1m/abs(i(vin2n))/1e3
let ra = (r1 + r2 + abs(r1 - r2))/2
let rb = (r3 + r4 + abs(r3 - r4))/2
let rin = (ra + rb + abs(ra - rb))/2
let f1 = 1m/abs(i(vfb1p))/1e3
let f2 = 1m/abs(i(vfb1n))/1e3
let f3 = 1m/abs(i(vfb2p))/1e3
let f4 = 1m/abs(i(vfb2n))/1e3
let fa = (f1 + f2 + abs(f1 - f2))/2
let fb = (f3 + f4 + abs(f3 - f4))/2
let rfb = (fa + fb + abs(fa - fb))/2
meas dc ron_in_kohm max rin from=$&lo_in to=$&hi_in
meas dc ron_in_rail_kohm max rin
meas dc ron_fb_kohm max rfb from=$&lo_fb to=$&hi_fb
let rch2 = 1m/abs(i(vch2p))/1e3
let rch4 = 1m/abs(i(vch4p))/1e3
* at ss, -20 C this figure is good only to a factor of two, its femtoamperes lying far below abstol
let rpr = 1m/abs(i(vpr))/1e9
let ron_ch2_kohm = rch2[0]
let ron_ch4_kohm = rch4[0]
let r_pseudo_gohm = rpr[0]
echo "ron_ch2_kohm = $&ron_ch2_kohm"
echo "ron_ch4_kohm = $&ron_ch4_kohm"
echo "r_pseudo_gohm = $&r_pseudo_gohm"

* pseudo-resistor return to 5 mV from 50 mV and from 0.5 V, quasi-static on the gate's 7.7 pF
dc vpr 0.005 0.5 0.001
let cgate = 7.7p
let dtdv = cgate/abs(i(vpr))
let tback = integ(dtdv)
meas dc back_50mv_s find tback at=0.05
meas dc back_500mv_s find tback at=0.5

* chopped run, whole periods from 50 us
* tight truncation places the clock edges to 1 ps, where the defaults leave up to 0.2 ns of error in the skew
option trtol=1 reltol=1e-4
tran 1n 150.2u 0 5n
let idd = -i(vclk)
meas tran idd_clk_avg avg idd from=50u to=150u
let idd_clk_ua = idd_clk_avg*1e6
echo "idd_clk_ua = $&idd_clk_ua"

* trig/targ keeps the difference exact, where a printed crossing time has only 0.1 ns resolution
meas tran edge_p1_rise trig v(p1b) val=$&vmid fall=2 targ v(p1) val=$&vmid rise=2
meas tran edge_p1_fall trig v(p1b) val=$&vmid rise=2 targ v(p1) val=$&vmid fall=2
meas tran edge_p2_rise trig v(p2b) val=$&vmid fall=2 targ v(p2) val=$&vmid rise=2
meas tran edge_p2_fall trig v(p2b) val=$&vmid rise=2 targ v(p2) val=$&vmid fall=2
let s1 = abs(edge_p1_rise)
let s2 = abs(edge_p1_fall)
let s3 = abs(edge_p2_rise)
let s4 = abs(edge_p2_fall)
let sa = (s1 + s2 + abs(s1 - s2))/2
let sb = (s3 + s4 + abs(s3 - s4))/2
let skew_ns = (sa + sb + abs(sa - sb))/2*1e9
echo "skew_ns = $&skew_ns"

* make-before-break: gate drive of the better switch at each node
let gch2 = (v(p1b) + v(p2b) + abs(v(p1b) - v(p2b)))/2 - v(xp)
let gch4 = v(yp) - (v(p1) + v(p2) - abs(v(p1) - v(p2)))/2
meas tran mbb_ch2_v min gch2 from=50u to=150u
meas tran mbb_ch4_v min gch4 from=50u to=150u
meas tran fold_pp pp v(xp) from=50u to=150u
meas tran mirror_pp pp v(yp) from=50u to=150u
let fold_pp_mv = fold_pp*1e3
let mirror_pp_mv = mirror_pp*1e3
echo "fold_pp_mv = $&fold_pp_mv"
echo "mirror_pp_mv = $&mirror_pp_mv"
.endc
.end
