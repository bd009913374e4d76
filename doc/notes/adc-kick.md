# SAR ADC kick took hundreds of microseconds to settle

With a discharged 5 pF closing onto OUT through 1 kOhm, OUT fell by about 1.3 V, and with the first, class-A second stage the sample after 100 us of acquisition still read 393 uV low at the input at tt and 214 uV low at ff_hot (acquire bench, FBB = 1, schematic). The always-tracking load of the other benches hid this.

Cause: the PMOS load of the second stage sources only its 1.5 uA bias, so OUT slewed back for microseconds while the loop integrated the error on Cc, which then decayed with the closed loop's time constant of about 60 us.

Fix: the load's gate is quasi-floating. A 4 pF MIM couples O1 to the load's gate and a back-to-back pfet pseudo-resistor holds its dc at VBP, so a falling O1 turns the load hard on. The error after 100 us is now under 3 uV at tt, ss_cold and ff_hot, and the datasheet gives 100 us as the acquisition time.

The first acquire bench compared the sample with OUT a few chopping periods before the kick. That reference was wrong, because OUT then carried a large chopper triangle with the ADC gate open. The bench now runs a second amplifier on the same sources with its ADC gate closed throughout and compares the two samples at the same instant.

That triangle came from the bench and not from the amplifier. The inputs sat at ±2.5 mV from t = 0 while the operating point was solved with OUT held at VCM, so Cin stored the input on the gates (about 4.75 mV) and the OTA integrated it as a chopped offset. OUT just before the twenty phase changes from 1 ms to 1.5 ms then spans 205 mV at tt with FBB = 1 (acquire bench with the old constant inputs, `open_late_mv`). The inputs are now held at the common mode until 20 us, and the same figure is small at every corner:

| Corner | `open_late_mv`, FBB = 0 | `open_late_mv`, FBB = 1 | `open_ripple_mv`, FBB = 0 | `open_ripple_mv`, FBB = 1 |
|---|---|---|---|---|
| tt | 0.03 | 0.02 | 230 | 230 |
| ss_cold | 0.13 | 0.02 | 196 | 198 |
| ff_hot | 0.70 | 0.70 | 221 | 230 |

These are the acquire bench at OUT = VCM + 0.5 V with the ADC gate open (schematic), over 1 ms to 1.5 ms. There is no sawtooth. The feedback chopper does move 2 Cfb (OUT - VCM) onto OUT when a phase begins, and OUT dips by about 190 mV for about 10 ns, overshoots by about 35 mV and is back within a few millivolts 0.3 us after the phase change (tt, FBB = 1). That dip is all of the peak-to-peak excursion `open_ripple_mv`. A sample taken on a 5 pF capacitor through 1 kOhm does not follow it.
