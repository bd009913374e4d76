bulk bias generator and well select driving the input pair
.param dcm = 0 ibset = 0

* supply, ramped from 0 V in the transient runs only
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vddgen VDD VDDGEN 0

* pair bias
* The tail here and the reference sink below lose compliance near their rails, because ideal
* sources would drive S above VDD and IB far below VSS while the supply is still low.
ecm VCM 0 VDD 0 0.5
vcm VCM VG {-dcm}
bdrain DRAIN 0 v = min(0.35, 0.25*v(VDD))
btail VDD S i = 2u*tanh(max(v(VDD)-v(S), 0)/0.03)

* reference sink, ptat over a res_high_po (ibset in uA overrides it)
* The placeholder pwl is replaced for the ramp with a late reference.
vibon IBON 0 dc 1 pwl(0 1 1 1)
bib IB 0 i = v(IBON)*({ibset} > 0 ? {ibset}*1u : (temper < 0 ? 73n : (temper > 50 ? 140n : 100n)))*tanh(max(v(IB), 0)/0.05)

* select through the pin resistance
efbb FBBSOURCE 0 VDD 0 {fbb}
rfbb FBBSOURCE FBB 1k

* blocks
xpair VG VG S DRAIN DRAIN WELLPAIR DRAIN 0 inpair
vwellpair WELL WELLPAIR 0
vsgen S SGEN 0
xgen VDDGEN 0 SGEN IB GEN GEN bulkgen
xmux VDD 0 FBB S GEN WELL bulkmux
cwell WELL 0 2p

* junction load, 150 nA at 85 C and 50 nA at the cooler corners
vloadon LOADON 0 dc 0
bload S WELL i = v(LOADON)*(temper > 50 ? 150n : 50n)

.control
set num_threads=1

* operating point
op
let bias = v(S)-v(WELL)
let idd = i(vddgen)*1e6
let isgen = i(vsgen)*1e9
let junction = -i(vwellpair)*1e9
echo "bias_v = $&bias"
echo "idd_bulkgen_ua = $&idd"
echo "is_bulkgen_na = $&isgen"
echo "junction_na = $&junction"
echo "ib_v = $&v(IB)"
set bias_nominal = $&bias

* junction load, and its drop across the passes that conduct, read on bulkmux's ports
alter vloadon dc = 1
op
let load = abs(v(S)-v(WELL)-$bias_nominal)*1e3
echo "load_mv = $&load"
if v(FBB) > v(VDD)/2
  let pass_drop = abs(v(WELL) - v(GEN))*1e3
else
  let pass_drop = abs(v(WELL) - v(S))*1e3
end
echo "pass_drop_mv = $&pass_drop"
alter vloadon dc = 0

* no reference current
alter vibon dc = 0
op
let bias_off = v(S)-v(WELL)
let drop_off = (@m.xgen.xsense1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgen.xsense2.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
echo "bias_off_v = $&bias_off"
echo "drop_off_na = $&drop_off"
alter vibon dc = 1

* supply ramp, reference present from the start
tran 20n 150u uic
let ramp = v(S)-v(WELL)
meas tran bias_max_early max ramp
set early = $&bias_max_early

* supply ramp, reference starting at 30 us
alter @vibon[pwl] = [ 0 0 30u 0 31u 1 ]
tran 20n 150u uic
let ramp = v(S)-v(WELL)
meas tran bias_max_late max ramp
let bias_max = max($early, bias_max_late)
echo "bias_max_v = $&bias_max"
.endc
.end
