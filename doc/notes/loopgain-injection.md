# Loop gain read with a single voltage injection

The first loopgain bench injected a voltage between OUT and the inverting gate and read T = -v(out)/v(gate). Above about 100 kHz |T| rose again to +2.8 dB at 5 MHz with a positive phase, and the last 0 dB crossing landed at 1.27 MHz.

Cause: the gate side carries Cin (7.6 pF to the input sources through the chopper), which near the crossover is not a high impedance against the second stage's output. A single voltage injection then measures T(1 + Zout/Zin) + Zout/Zin rather than T.

Fix: Middlebrook's double injection. The bench runs the same .ac with a voltage and then a current injection at the same break and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2), which holds whatever the impedances on the two sides.

# Current term of the double injection with its sign reversed

The loopgain and bulkloop benches read every phase margin 15 to 30 degrees high: 101.4 degrees for the OTA and 74.9 degrees for the bulk-bias loop at tt with FBB = 1, where the loops have 77.9 and 57.6 degrees (extracted core).

Cause: both benches break the loop with `vinj` from the load side (positive node) to the driver side (negative node) and drive 1 A into the load side with `iinj`. With that orientation i(vinj) is the current that enters the driver and 1 - i(vinj) the current into the load, so Ti = i(vinj)/(1 - i(vinj)). The benches computed its negative. The formula had only been run on the amplifier, whose margin is not known, so nothing showed the sign.

Fix: the double injection is one file, `benches/double_injection.inc`, which both benches include, with Ti = i(vinj)/(1 - i(vinj)). `tests/test_double_injection.py` runs it on ideal loops broken the same way (`tests/cases/ideal_loop.sp`) and checks margin, crossover and gain at 10 Hz against the worked answer. With the old sign the one-pole loop of 90.06 degrees read 104.5 degrees at 114 kHz instead of 90.9 kHz, and a loop whose driver is as heavy as its load read -105 degrees instead of 80.8.
