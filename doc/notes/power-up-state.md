# Supply current and gate charge after a real power-up

Every sign-off bench started from a balanced operating point, so two faults of the first cut stayed hidden. The powerup bench (10 us ramp from 0 V, clocks starting after it, 2 mV of input present throughout, FBB = 1, schematic) on the first cut read 14.1 uA of supply current at tt after 9 ms, against the specification's 8 uA. The second stage's load gate PG had settled 0.12 V below VBP, and its pseudo-resistor restores it at about 0.5 mV/ms. A differential input present while the supply comes up also leaves a differential charge on VGP and VGN, which the chopper cannot remove and which returns as a triangle at OUT. How much depends on the start: the powerup bench, whose input common mode ramps with the supply, gives 17 mV peak to peak at tt on the first cut, and a start whose operating point is solved with the input applied and OUT held at VCM leaves several millivolts on the gates, as the acquire bench did before its inputs were held at the common mode (205 mV at OUT). A dip of the supply to 1.3 V left both faults again, because the reference never stops at 1.3 V.

Cause: PG, VGP and VGN are held only by pseudo-resistors of tens of gigaohms, so whatever a start leaves on them stays for seconds at tt and minutes at ss_cold.

Fix: the block `settle`. A supply detector (1.43 V to 1.56 V on a rising and 1.34 V to 1.42 V on a falling supply at 1 V/ms, block_settle bench at the three corners, present design) resets a timer. While the timer runs, VGP and VGN are tied to VCM, PG to VBP, all four paths of chop_in conduct so that CP and CN sit at the inputs' mean, and OUT is opened from chop_fb with FP joined to FN. The timer then releases the gate ties, 250 us to 1.3 ms later the joins, and last the load gate once the closed loop has put O1 back at its operating point. The first cut joined only CP to CN, and the source resistors and chop_in left 1.6 mV of the input across that join, which the gates stored (74 mV of ripple at tt). Holding the chopper clocks instead made ngspice's operating point fail in every static bench, since the whole amplifier then sat inside the detector's loop. A switched hysteresis in the detector (a resistor in the drop, bypassed once the supply was good) made it fail at ss_cold, also with half the resistor and with the bypass driven by the end of settling. The cause was the bench's timer fixture, not the hysteresis: see the note on the static operating point. The detector now has a 200 um resistor shorted once the supply is good, 26 mV to 37 mV of hysteresis.

With the present design the powerup bench reads 6.18 uA at tt and at most 13.1 mV of ripple at every corner and setting, for the 10 us ramp and for the dip (powerup bench, schematic). The detector and its bias from the reference take 0.31 uA at tt and 0.44 uA at ff_hot (block_settle), far above the few nanoamperes first planned, because the trip's temperature compensation needs the reference's PTAT current through 4.8 mm of res_high_po.
