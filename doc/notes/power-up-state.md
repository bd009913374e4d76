# Supply current and gate charge after a real power-up

Every sign-off bench started from a balanced operating point, so two faults of the first cut stayed hidden. The powerup bench (10 us ramp from 0 V, clocks starting after it, 2 mV of input present throughout, FBB = 1, schematic) on the first cut read 14.1 uA of supply current at tt after 9 ms, against the specification's 8 uA. The second stage's load gate PG had settled 0.12 V below VBP, and its pseudo-resistor restores it at about 0.5 mV/ms. A differential input present while the supply comes up also leaves a differential charge on VGP and VGN, which the chopper cannot remove and which returns as a triangle at OUT (142 mV peak to peak at tt when the operating point is solved with the input applied and OUT held at VCM). A dip of the supply to 1.3 V left both faults again, because the reference never stops at 1.3 V.

Cause: PG, VGP and VGN are held only by pseudo-resistors of tens of gigaohms, so whatever a start leaves on them stays for seconds at tt and minutes at ss_cold.

Fix: the block `settle`. A supply detector with hysteresis (1.535 V to 1.580 V rising, 1.360 V to 1.415 V falling, block_settle bench at the three corners) resets a timer. While the timer runs, VGP and VGN are tied to VCM, PG to VBP, all four paths of chop_in conduct so that CP and CN sit at the inputs' mean, and OUT is opened from chop_fb with FP joined to FN. The timer then releases the gate ties, 250 us to 1.3 ms later the joins, and last the load gate once the closed loop has put O1 back at its operating point. The first cut joined only CP to CN, and the source resistors and chop_in left 1.6 mV of the input across that join, which the gates stored (74 mV of ripple at tt). Holding the chopper clocks instead made ngspice's operating point fail in every static bench, since the whole amplifier then sat inside the detector's loop.

After the fix the powerup bench reads 6.12 uA at tt and at most 10.3 mV of ripple at every corner and setting, for the 10 us ramp and for the dip (powerup bench, schematic). The detector and its bias from the reference take 0.33 uA at tt and 0.48 uA at ff_hot (block_settle), far above the few nanoamperes first planned, because the trip's temperature compensation needs the reference's PTAT current through 3.8 mm of res_high_po.
