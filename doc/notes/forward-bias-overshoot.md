# Forward bias above 0.40 V after a fast rise of S

## Cause

When S rises by about 0.3 V within a few microseconds (a common-mode step at the inputs, or the first clock edge after a slow supply ramp), the boot capacitor of bulkmux lifts WELL and GEN by only about 82 % of the rise. In the first bulkgen the pull-up was a PMOS from VDD driven by the error amplifier, with a 5.4 pF Miller capacitor from its gate to GEN. The lift of GEN coupled through that capacitor into the gate and turned the pull-up off. The fixed sinks then pulled GEN down while S stayed up, and the error amplifier, degenerated to about 0.2 uS, needed about 100 us to recover. S - WELL reached 0.42 V to 0.48 V with FBB = 1.

Moving the compensation capacitor to VDD removed the step overshoot but let the driver wind up after power-up, and start-up then reached 0.52 V.

## Fix

The pull-up (xpullup) is now sourced from S, in a well of its own, so its current follows S and not VDD. Its gate (pullgate) is driven by a PMOS copy of the error amplifier's feedback branch against two sink units, so pullgate can swing to either rail and the balance holds the feedback branch at 40 nA. Both branches of the error amplifier have diode loads, which leaves pullgate and GEN as the only high-impedance nodes. A 2.4 pF Miller capacitor across xpullup compensates the loop, and 0.6 pF from S to pullgate holds the pull-up's gate voltage during a fall of S. A lift of GEN moves pullgate by less than S moves, so xpullup turns further on, never off.

With IB off, the sinks and the driver carry no current, and a long PMOS (xrelease, gate on the mirror's bottom node) pulls pullgate down. The pull-up then holds GEN at S.

The error amplifier's tail has four PTAT units instead of two, and the drop resistor is 2.5 mm. The steady bias is nearly flat over temperature instead of PTAT.

The pull-up takes about 0.19 uA from S, so the folded stage's tail has a ninth unit (0.25 uA). Supply current at tt rises from 5.67 uA to 5.75 uA.

## Results

Schematic, FBB = 1. The largest S - WELL is taken over the whole run.

| Run | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| steps bench, before | 0.473 V | 0.483 V | 0.420 V |
| steps bench, after | 0.312 V | 0.376 V | 0.298 V |
| startup bench, before | 0.299 V | 0.322 V | 0.292 V |
| startup bench, after | 0.346 V | 0.337 V | 0.309 V |
| amplify bench, steady bias after | 0.302 V | 0.315 V | 0.291 V |
| bulkloop bench, phase margin after | 74.4 deg | 74.3 deg | 80.0 deg |

The steps bench holds 2 mV across the inputs and moves both inputs by +0.3 V and then -0.3 V with 10 us edges. With FBB = 0, S - WELL stays below 2 mV in the same runs.

The bulkloop margins in this note were read before the double injection's current term was corrected (see the note on the loop-gain injection), and are 15 to 30 degrees high.

## Start-up at ss_cold after settle joined

With `settle` in the top and its ties built as transmission gates, the startup bench read 0.419 V at ss_cold with FBB = 1 on the 10 us ramp. About 45 us into the start, GEN fell 0.1 V below its final value while the sinks came up with the reference. The pull-up had been left weak, and its gate needed about 25 us to slew the 0.3 V to full conduction at the driver's 40 nA.

The ties are now single low-threshold pfets with their wells on VCM and VBP (see the note on the static operating point). With them the 10 us ramp reads at most 0.373 V (tt, FBB = 1) and 0.338 V at ss_cold (startup bench, schematic).

A 10 ms ramp still reads 0.419 V at ss_cold with FBB = 1 (startup bench at ramp=10m, schematic). Here the reference starts at about 1.0 V of supply, 6.3 ms into the ramp. bulkgen's loop has no headroom there: GEN falls to 0.03 V, and the well follows as far as bulkmux's passes let it (0.52 V against S at 0.93 V). This run is below the specified supply range, and it is held in `signoff/pending` as powerup-long-bias.

Three attempts, each in a copy, schematic, FBB = 1:

| Attempt | Run | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| bulkgen's driver doubled (four driver fingers, four gate sinks) | startup, 10 us, transmission-gate ties | | 0.321 V | |
| the same | startup, 10 us, pfet ties | 0.519 V | 0.349 V | 0.397 V |
| the same | bulkloop, phase margin | 68.4 deg | | 72.8 deg |
| well held on S until settle releases the gates (bulkmux's select gated by settle) | startup, 10 ms | | 0.025 V | |
| the same | powerup, 10 us, switch-over at the release | 0.429 V | 0.478 V | 0.363 V |
| xpullup held on (its gate to VSS) while settle's detector reads the supply as low | startup, 10 ms | | 0.412 V | |
| the same | startup, 10 us | | 0.398 V | |

None of the three was kept:

- The doubled driver speeds the pull-up's gate, but with the pfet ties the faster loop overshoots the other way at tt.
- Holding the well on S moves the hazard to the switch-over: GEN and the well share charge, GEN jumps to S, and the same slew of the pull-up's gate follows.
- Holding the pull-up on hands the loop a start with the pull-up too strong, and its gate then slews up past the balance.

A soft switch-over, with bulkmux's pass gates ramped over several hundred microseconds so that the well's charge reaches GEN below the sinks' current, is the next candidate.

## The 10 ms ramp with the drawn core

With `chop_in`, `inpair` and `bulkmux` simulated from their extracted netlists, the 10 ms ramp reads 0.386 V at ss_cold with FBB = 1 (`make powerup-long`, doc/powerup-long.md), under the 0.40 V. That is not a repair. Magic gives the area and perimeter of all twelve S diffusions in `inpair` to one device and none to the other eleven, and the models then count more junction current than the drawn diffusions carry (0.71 nA against 0.09 nA for the twelve devices at 27 C, 0.30 % against 0.115 % of the supply current in the junction row at 85 C). On the slow ramp that current holds the well up while GEN falls.

Two runs in copies separate the causes (startup bench at ramp=10m, ss_cold, FBB = 1):

| Netlist | S - WELL |
| --- | --- |
| schematic, well capacitance of the extraction added (218 fF to VSS) | 0.419 V |
| schematic, that and the 252 fF of plate overlap from S to WELL | 0.419 V |
| extracted `inpair` as Magic writes it, with the other drawn cells extracted | 0.386 V |
| extracted `inpair` with the drawn areas given one to a device (4.06 um2 and 28.58 um on each side) | 0.419 V |

The item therefore stays open at 0.419 V. The same per-device netlist holds the CI rows on the 10 us ramp: 0.377 V in the startup bench, 0.376 V in the steps bench and 0.383 V in the powerup bench, against 0.383 V, 0.375 V and 0.379 V with the netlist as extracted.
