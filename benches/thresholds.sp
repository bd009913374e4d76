CCIA thresholds: threshold voltage of pfet_01v8 and pfet_01v8_lvt at L = 2 um, without and with 0.3 V of forward body bias
vdd vdd 0 {vdd}
vgate gate 0 {vdd-0.6}
vdrain drain 0 {vdd-0.1}
vwell well 0 {vdd-0.3}

* 14/2 as in the input pair, source on VDD, drain 0.1 V below it
xstd0 drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xstd1 drain gate vdd well sky130_fd_pr__pfet_01v8 w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xlvt0 drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58
xlvt1 drain gate vdd well sky130_fd_pr__pfet_01v8_lvt w=14 l=2 as=4.06 ad=4.06 ps=28.58 pd=28.58

.control
set num_threads=1
op

* the model's own vth, printed as a magnitude
let std0 = abs(@m.xstd0.msky130_fd_pr__pfet_01v8[vth])
let std1 = abs(@m.xstd1.msky130_fd_pr__pfet_01v8[vth])
let lvt0 = abs(@m.xlvt0.msky130_fd_pr__pfet_01v8_lvt[vth])
let lvt1 = abs(@m.xlvt1.msky130_fd_pr__pfet_01v8_lvt[vth])
let std_shift_mv = 1e3*(std0 - std1)
let lvt_shift_mv = 1e3*(lvt0 - lvt1)
echo "vth_pfet_fbb0_v = $&std0"
echo "vth_pfet_fbb1_v = $&std1"
echo "vth_pfet_shift_mv = $&std_shift_mv"
echo "vth_lvt_fbb0_v = $&lvt0"
echo "vth_lvt_fbb1_v = $&lvt1"
echo "vth_lvt_shift_mv = $&lvt_shift_mv"
.endc
.end
