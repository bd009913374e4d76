# Misses of the crossing runs

The crossing record is signoff's own table of `signoff run sweeps/crossings.toml`, and every miss in it stays there until the design is mended. The misses of the present record are listed below with their figures and causes. All runs have the drawn core extracted and the other blocks schematic.

The first record, made before `settle` and the drawn core, missed the sink margin at ss_cold with low passives (92 mV against 100 mV) and the PMOS cascode margin at ff_hot with high passives (44 mV against 50 mV). RF went from 1730 um to 1820 um and RP from 2050 um to 1960 um for them. The sinks now keep 107 mV at ss_cold_low_rc, but the PMOS cascodes miss again at ff_hot_high_rc, as below.

## PMOS cascode margin, fast devices with high passives

The diode side's PMOS cascode (`xcaspn`) keeps 31.2 mV to 37.4 mV over its saturation voltage at ff_hot_high_rc, against the row's 50 mV, at both ends of VCM and both FBB settings (headroom bench). Its drain is the mirror's gate X and its source sits I*RP below VDD, so its drain-source voltage is the mirror's source-gate voltage less I*RP. High resistors lower the reference current by about a quarter against the low resistors of ff_hot, while I*RP stays near 0.46 V, so the long mirror devices lose about 50 mV of source-gate voltage and the cascode loses the same. The operating point of the headroom run at dcm = 0.05 and FBB = 0, with these nodes printed, reads 0.24 uA in the mirror, 0.60 V of source-gate voltage and 137 mV of drain-source voltage at ff_hot_high_rc, against 0.32 uA, 0.65 V and 185 mV at ff_hot. A drop that follows the mirror's source-gate voltage instead of I*RP is one candidate, not yet tried, and RP alone has little room because the mirror keeps only 73 mV at ss_cold_low_rc. The miss is open.

## Supply detector, fast devices with high passives

The block_settle run at ff_hot_high_rc gives no value, so its four rows read "not measured". Its timer there runs 6.5 ms from the trip to the gate release and 2.65 ms more to the input release, so the load gate is released after the bench's window ends at 14 ms, and the dip at 14 ms is not released before 20 ms. The figures that the run printed before it was voided are still telling. The falling trip on the 1 V/ms triangle is 1.294 V against the row's 1.33 V, and 1.340 V on the slow ramp, where ff_hot reads 1.338 V and 1.365 V. High resistors lower the reference current by about a quarter against ff_hot, which lowers the two low-threshold diode drops by about 25 mV and slows the 1 pF filter on Y, whose lag at 1 V/ms grows from 27 mV to 46 mV. A dip to 1.30 V at that rate, which the row's 1.33 V is set to catch, then does not reach the trip. The block_settle bench needs windows that follow the timer before this crossing can be judged, and the falling trip is a miss of the circuit.

## Well bias on a 1 us supply ramp

With FBB = 1 the largest S - WELL during start-up is 0.432 V at ss_cold and 0.412 V at ss_cold_low_rc on a 1 us ramp, against the project's 0.40 V (startup bench at ramp = 1e-6). The same run with GEN saved shows the well at 0.17 V of bias for the first 30 us, then GEN falling 0.17 V below its final value while the sinks come up with the reference, the peak at 57 us, and 0.315 V once settled. This is the start-up undershoot of bulkgen's pull-up described in the note on forward-bias overshoot, which the 10 us ramp of the sign-off holds to 0.383 V. The miss is open.

On the 10 ms ramp the same row reads 0.386 V at ss_cold, but only because the extraction gives the whole S diffusion to one device. The schematic reads 0.419 V, which stands in `signoff/pending` (powerup-long-bias).

## Start-up time on a 10 ms ramp

On the 10 ms ramp `start_us` of the startup and block_reference benches reads 5.4 ms to 7.4 ms against 200 us at every corner. It is counted from the start of the ramp, as the start-up row counts it on the 10 us ramp, and the reference reaches 90 % of its current 2.6 ms to 4.6 ms before the ramp ends (`after_ramp_us` of the startup bench). The reference starts, so this is a limit of how the row counts, not a miss of the circuit. On the 1 us ramp the reference starts within 14 us in the whole amplifier and within 1.1 us alone.

## Rows with no bench in the run

The offset row (ten mismatch samples at tt) and the model's row have no bench in `sweeps/crossings.toml`, so they read "not measured". The offset row is run at the typical corner alone, which the sign-off already covers, and the model bench would add about 17 minutes of CPU time.
