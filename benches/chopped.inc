* supply, sensor and system sources
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 10k
rsp sigp inp 1k
rsn sign inn 1k
vfbb fbbs 0 {fbb*vdd}
rfbb fbbs fbb 1k

* chopping clocks, 20 kHz, 10 ns edges, 200 ns dead time
* PHI1 is high at t = 0, since CP and CN would float in a dead time while the operating point is solved
vphi1 phi1s 0 pulse({vdd} 0 24.78u 10n 10n 25.2u 50u)
vphi2 phi2s 0 pulse(0 {vdd} 24.99u 10n 10n 24.78u 50u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

xdut vdd 0 inp inn vcm out phi1 phi2 fbb ccia

* balanced start: OUT and O1 are held only while the operating point is solved
.ic v(out)={vdd/2} v(xdut.o1)=0.55

* settle idle: its detector and timer latch, and a failed operating point would leave them anywhere
.ic v(xdut.xsettle.t)={vdd} v(xdut.xsettle.y)=0

* loop held at zero correction while the operating point is solved
.ic v(xdut.zero)={vdd}
