# Supply detector reading a full supply as low under mismatch

After the detector gained its hysteresis resistor, the offset bench failed at tt: one of ten mismatch samples read -468 uV with FBB = 1 and -464 uV with FBB = 0, against the specification's 100 uV. The nine others read -30.5 uV to +1.0 uV. Adding the resistor had moved the mismatch draw of every later device, so this was a new draw and not a fault of the hysteresis.

## Cause

In that sample the detector's node Y rose from its held 0 V to 0.83 V within 50 us, at a supply of 1.8 V. GOOD fell, the timer was reset, and settle held the amplifier for the rest of the run. The comparator set the stack's mirrored current against xthreshold at three quarters of xsource. That left a current margin of one third, which the mismatch between the two small pfets (3/1.5 and 2.25/1.5) used up. Enlarging only the nfets of the stack and mirror (16/4) left the sample failing at -485 uV. Enlarging the pfets to 6/3 and 4.5/3 moved the trip below 1.05 V, out of its window.

## Fix

xthreshold is half of xsource (1.5/1.5), a margin of a factor of two. The drop grew from 3.8 mm to 4.6 mm to put the trip back into its window. With 4.4 mm the falling trip at ff_hot read 1.310 V, against the row's 1.33 V.

With the fix, the schematic runs read (`signoff sim`):

- offset bench, 20 samples at tt: -30.5 uV to +1.0 uV;
- block_settle, rising trip at 1 V/ms: 1.427 V to 1.556 V (at most 1.60 V);
- block_settle, falling trip at 1 V/ms: 1.338 V to 1.419 V (at least 1.33 V), 8 mV of margin at ff_hot;
- block_settle, hysteresis on slow ramps: 24.8 mV to 33.4 mV.

The offset row is the only cover with mismatch. It draws its samples at tt, so the detector's margin under mismatch at ss_cold, where the rising trip sits 64 mV under the lowest supply, has not been run.

## Still open at ss_cold

The recorded mismatch runs at ss_cold (`signoff sim sweeps/datasheet.toml offset --corner ss_cold`, ten samples, schematic, run with the ripple-reduction loop in) show the same failure at the lowest supply: in sample 6 the detector reads 1.62 V as low shortly after the start, LOADB falls again within 0.1 ms and `settle` holds the amplifier for the rest of the run, with both FBB settings. The offset reads 78 uV to 84 uV and OUT carries 56 mV of triangle. Nominally the rising trip is 1.556 V at ss_cold, only 64 mV under the supply, and the falling trip 1.338 V at ff_hot, 8 mV over its row, so the window between the two rows leaves no room for a detector whose mismatch is tens of millivolts. No fix is made here. A detector whose trip spreads less over the corners is needed, and the item stands in `signoff/pending`.
