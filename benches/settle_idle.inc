* settle idle: its timer node carries nanoamperes and its latch folds the operating-point
* search, so the search is given a fixture that holds it at VDD all along and carries no
* current once the supply is good
.nodeset v(xdut.xsettle.t)={vdd} v(xdut.xsettle.y)=0
rfixtimer xdut.xsettle.t vdd 1k

* the loop's integrator has no dc path with the choppers static: 1e12 H holds it at zero
* correction for the operating point and is open from a few uHz up
lfixrrl xdut.xrrl.vi xdut.xrrl.vr 1e12
