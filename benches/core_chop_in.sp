core_chop_in: on-resistance of the input chopper switches around mid-rail
.csparam vmid={vdd/2}

vdd vdd 0 {vdd}
vsig sig 0 {vdd/2}

* one instance held in each phase, 1 mV across every closed switch
xphase1 vdd 0 sig sig cp1 cn1 vdd 0 0 vdd chop_in
xphase2 vdd 0 sig sig cp2 cn2 0 vdd vdd 0 chop_in
vcp1 sig cp1 1m
vcn1 sig cn1 1m
vcp2 sig cp2 1m
vcn2 sig cn2 1m

.control
set num_threads=1
let lo = vmid - 0.1
let hi = vmid + 0.1

* largest of the four switches, at mid-rail and over the input range
dc vsig $&lo $&hi 0.01
let r1 = 1m/abs(i(vcp1))/1e3
let r2 = 1m/abs(i(vcn1))/1e3
let r3 = 1m/abs(i(vcp2))/1e3
let r4 = 1m/abs(i(vcn2))/1e3
let ra = (r1 + r2 + abs(r1 - r2))/2
let rb = (r3 + r4 + abs(r3 - r4))/2
let rmax = (ra + rb + abs(ra - rb))/2
meas dc ron_kohm find rmax at=$&vmid
meas dc ron_window_kohm max rmax
.endc
.end
