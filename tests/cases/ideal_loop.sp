ideal loop broken as the loop-gain benches break theirs, for the double injection's test
* An inverting gain of {gain} with poles at {f1} and {f2}, driving {rload} through {rout}:
* T(f) = gain rload/(rload + rout)/((1 + jf/f1)(1 + jf/f2)), which the test works out beside.
.param gain = 1000 f1 = 100 f2 = 1e15 rout = 10k rload = 100k
.param rpole = 1k
eamp a 0 lp 0 {-gain}
rp1 a b {rpole}
cp1 b 0 {1/(2*3.141592653589793*f1*rpole)}
ebuf1 c 0 b 0 1
rp2 c d {rpole}
cp2 d 0 {1/(2*3.141592653589793*f2*rpole)}
ebuf2 e 0 d 0 1
rout e out {rout}
rload lp 0 {rload}

* the break: load side positive, driver side negative, current into the load side
vinj lp out dc 0 ac 1
iinj 0 lp dc 0 ac 0

.control
set num_threads=1
set loop_load = lp
set loop_drive = out
set loop_fmin = 10k
set loop_fmax = 1meg
.include ../../benches/double_injection.inc
.endc
.end
