core_inpair: the input pair alone at 1 uA a side, gates at mid-rail

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vstep vgp vcm 0
vgate vgn vcm 0
itail vdd s 2u
vwell s well {0.3*fbb}
vfold vfold 0 0.3
vdp dp 0 0.3
vdn dn 0 0.3
xdut vgp vgn s dp dn well vfold 0 inpair

.control
set num_threads=1

* one gate moved by 1 mV moves each side's current by gm/2 per volt, the tail being ideal
dc vstep -0.5m 0.5m 1m
let idp = abs(i(vdp))
let idn = abs(i(vdn))
let gm_us = 2*abs(idp[1] - idp[0])/1m*1e6
let id_side_ua = (idp[0] + idn[0])/2*1e6
let vsg_v = v(s)[0] - v(vgp)[0]
echo "gm_us = $&gm_us"
echo "id_side_ua = $&id_side_ua"
echo "vsg_v = $&vsg_v"
.endc
.end
