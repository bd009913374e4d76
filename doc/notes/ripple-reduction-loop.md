# Ripple-reduction loop: six failures on the way to the first cut

The runs below are the offset bench with four mismatch samples at tt and FBB = 1, or the amplifier without mismatch at the three corners, with the drawn core extracted and `rrl` from its schematic. They were run on working copies of the cell while it was designed, so they name the change and not a committed version.

**The loop's sign.** The first cut took the correction pair's drains to XN and XP the wrong way round. VI ran to a rail in every sample and the triangle grew to 480 mV to 540 mV at 3.5 ms. The drains were exchanged, and the planted fault `rrl_demod_swapped` now checks the sign from the demodulator's side.

**A low transimpedance.** With the follower biased at 5.4 nA (four 0.5/8 pfets in series from VBP, where a narrow channel runs several times the unit's density) the transimpedance was 9.6 Mohm and Cs 1.9 pF. The loop settled at 5.9 mV and 15 mV of triangle, because the integrator's input offset (3 mV to 8 mV in those samples) divided by Cs Rt is what the loop leaves. Cs was doubled to 3.9 pF and the follower's bias cut to 0.76 nA by twelve 0.5/20 pfets in series, for 58 Mohm. The floor is now 0.5 mV to 1 mV.

**A class-A transimpedance that latched.** The follower only sinks current. A triangle of 50 mV draws about 10 nA through Cs, and in the phase where that current leaves SA the follower turned off, TA ran to VDD and needed most of the next phase to come back. The demodulated error then nearly cancelled between phases, and samples of 48 mV and 58 mV shrank by only 15 % to 25 % in 3 ms. The fix has two parts:
- a low-threshold diode in TA's load path raises TAH above TA, and an nfet from VDD onto SA, gated by TAH, sits about 0.2 V short of conducting, so it sources the current that the follower cannot once TA has risen by about that much;
- the loads of TA carry 88 nA instead of 58 nA, and the integrator's input pair is 4/8 instead of 8/8, so that TA slews back within a few microseconds.
The two large samples now fall under 2 mV by 1.5 ms to 1.75 ms. A large triangle is still removed at the integrator's slew rate and not exponentially.

**The pair's common-mode current robbed the cascodes.** The correction pair's 177 nA tail (236 nA at ff_hot) entered XP and XN, and the folded branches lost that current. The headroom rows at ff_hot with FBB = 1 read 47.9 mV for the NMOS cascode and -14.3 mV for the PMOS cascode (headroom bench in a sign-off run of the spec rows). Two sinks of a third of a sink unit each, from VBN, now take the tail's current back out of XP and XN, and the rows read 60.6 mV and 72.9 mV again, against 60.9 mV and 75.9 mV before the loop.

**The loop released with the load gate.** The reset first came from its own inverter on settle's timer node T, with a higher threshold than the load gate's. The latch pulls T up within microseconds of the load gate's release, so both released together, and at ff_hot the loop was released 10 ns ahead of the load gate (block_settle). The reset is now LOADB inverted by a weak nfet, so it follows the load gate by construction (row `settle_loop_last`).

**The model's time constant.** The model bench first read the correction pair's transconductance against VI alone. VR, the pair's other gate and the foot of cint, follows VI for about 25 us through cint, so the figure was 0.34 uS against 0.44 uS and the model's time constant was 1.6 times the transistors'. The block runs now read VI - VR, the charge on cint. The transistors' time constant was first fitted to the decay of the triangle at OUT, which failed at ss_cold, where the corner's own chopper offset leaves a triangle of about 10 mV that the loop removes at its slew rate first. The fit now uses VI - VR itself, which decays with the same time constant.

## What the loop cannot remove

At ff_hot, without mismatch, OUT still carries about 2 mV peak to peak that is not a triangle but a sawtooth at twice the clock. OUT steps down by 1.6 mV to 2.9 mV at every phase change and ramps back during the phase. The loop senses only the part of OUT's slope that changes sign with the phase, so it does not see this sawtooth. The triangle row judges tt, where the same figure is 0.5 mV.

## The recovery record with the loop in

`make recovery` was rerun with the loop in, and its static bench recovery_gates stopped with "timestep too small" 10 ns into the run at tt and ss_cold with FBB = 1, while FBB = 0 ran (tau 0.16 s at tt and 464 s at ss_cold). That bench holds OUT with a bench conductance, keeps the choppers static and runs Gear integration with abstol 1e-16 and gmin 1e-18 for the pseudo-resistors' femtoamperes, and the loop's integrator then sits on its 1e12 H operating-point fixture. The cause was not found in the session that added the loop, the run was stopped, and the committed record is that of the design before the loop, which `signoff/pending` lists.
