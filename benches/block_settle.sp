power-on settling alone: detector trips, release order and times, idle current
vdd vdd 0 pwl(0 0 2m 2.0 4m 0 4.01m 0 4.02m {vdd} 14m {vdd} 14.01m 1.3 14.11m 1.3 14.12m {vdd} 20m {vdd} 26m 1.3 32m {vdd})
vsettle vdds vdd 0
xbias vdd 0 vbp vbn vbnc vbpc vfold ib betaref
xdut vdds 0 vbp vcm vgp vgn pg out of fp fn inp inn cp cn zero settle

* neighbours: the system's VCM divider, the sensor, and the capacitors on each node
rvcmtop vdd vcm 20k
rvcmbottom vcm 0 20k
rinp vcm inp 1k
rinn vcm inn 1k
xcgp vgp 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcgn vgn 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcpg pg 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xccp cp 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xccn cn 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcfp fp 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcfn fn 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
rout out vcm 100k
xzero vi zero vr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
rvi vi 0 1meg
rvr vr 0 1meg

* chop_in and chop_fb, one phase
rcp inp cp 5k
rcn inn cn 5k
rfp vcm fp 5k
rfn of fn 5k

.control
set num_threads=1
save v(vdd) i(vsettle) v(xdut.good) v(xdut.tieb) v(xdut.hold) v(xdut.loadb) v(zero)
tran 0.2u 32m 0 2u uic

* trips on the slow triangle, 1 V/ms
let good = v(xdut.good) - 0.5*v(vdd)
meas tran up when good=0 rise=1 from=1.05m to=2m
meas tran down when good=0 fall=1 from=2m to=3.9m
let trip_up_v = 1e3*up
let trip_down_v = 2.0 - 1e3*(down - 2m)
echo "trip_up_v = $&trip_up_v"
echo "trip_down_v = $&trip_down_v"

* release after the 10 us ramp at 4.01 ms
let tie = 0.5*v(vdd) - v(xdut.tieb)
let held = v(xdut.hold) - 0.5*v(vdd)
let loaded = 0.5*v(vdd) - v(xdut.loadb)
meas tran tie_off when tie=0 fall=1 from=4.1m to=14m
meas tran hold_off when held=0 fall=1 from=4.1m to=14m
meas tran load_off when loaded=0 fall=1 from=4.1m to=14m
let zeroed = v(zero) - 0.5*v(vdd)
meas tran zero_off when zeroed=0 fall=1 from=4.1m to=14m
let settle_ms = 1e3*(tie_off - 4.02m)
let order_us = 1e6*(hold_off - tie_off)
let load_us = 1e6*(load_off - hold_off)
echo "settle_ms = $&settle_ms"
echo "order_us = $&order_us"
echo "load_us = $&load_us"
let loop_after_load_us = 1e6*(zero_off - load_off)
echo "loop_after_load_us = $&loop_after_load_us"

* the dip to 1.3 V at 14 ms fires it again
meas tran dip_on when tie=0 rise=1 from=14m to=14.2m
meas tran dip_off when tie=0 fall=1 from=14.2m to=20m
let dip_settle_ms = 1e3*(dip_off - 14.12m)
echo "dip_settle_ms = $&dip_settle_ms"

* idle, settle's own supply, once the timer has latched and before the dip
* While T crosses the inverters' thresholds they draw up to about 5 uA at ff_hot, for a few ms after each start.
meas tran idle avg i(vsettle) from=13.5m to=14m
let idle_na = -1e9*idle
echo "idle_na = $&idle_na"

* hysteresis on a slow fall to 1.3 V and rise back, 0.05 V/ms to 0.11 V/ms, a tenth to a twentieth of the
* 1 V/ms triangle's rate, so the filter's lag is a small part of the figure (not measured apart)
meas tran slow_down find v(vdd) when good=0 fall=1 from=20m to=26m
meas tran slow_up find v(vdd) when good=0 rise=1 from=26m to=32m
let hysteresis_mv = 1e3*(slow_up - slow_down)
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
