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
