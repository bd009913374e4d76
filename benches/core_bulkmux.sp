bulkmux alone, S held and GEN behind the resistance of bulkgen's output
.param above = 0.3

* S at VDD/2 + 0.3 V, under the pair's source-gate voltage above VDD/2, so the passes to GEN
* see less overdrive than in the amplifier (about 0.2 V less at ss_cold)
vdd VDD 0 {vdd}
vs S 0 {vdd/2 + above}

* GEN 0.3 V below S behind 100 kohm
vgen GENSOURCE S -0.3
rgen GENSOURCE GEN 100k

* select through the pin resistance
vfbb FBBSOURCE 0 {fbb*vdd}
rfbb FBBSOURCE FBB 1k

xmux VDD 0 FBB S GEN WELL bulkmux

* The pair's source junctions are forward biased by S - WELL, so their current enters the well
* from S and leaves through the passes. 150 nA at 85 C and 50 nA below are the block bench's values.
bload S WELL i = temper > 50 ? 150n : 50n

.control
set num_threads=1
op
let bias = v(S) - v(WELL)
echo "bias_v = $&bias"
echo "inverted_v = $&v(xmux.inverted)"
.endc
.end
