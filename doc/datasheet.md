# CCIA datasheet

The CCIA is a capacitively coupled chopper instrumentation amplifier for the SKY130 process. It amplifies the differential voltage of a resistive bridge or a thermocouple by 100 (40 dB) and drives the SAR ADC of a microcontroller with a single-ended output referred to VCM. The input is chopped at 20 kHz ahead of MIM input capacitors, so the sensor sees no DC path into the chip and its common mode may sit anywhere from 0 V to VDD when it is steady (input_cm run, see Input and output range). A pin selects forward body bias of the PMOS input pair, which nearly doubles the tail's margin over its saturation voltage at 1.62 V in the slow cold corner for about 2 nV/rtHz of extra noise (see Forward body bias).

Every figure names its run and says whether it comes from the schematic, from the extracted core or from a model of single devices. The input chopper, the input pair and the bulk mux are drawn (see Layout), and every run of `signoff/ccia.toml` simulates them from their extracted netlists with every other block from its schematic, unless `--schematic` is given. Figures marked "extracted core" come from such a run, and so do those of `make powerup-long`. So are those of `make crossings`. `make recovery` and the benches of `sweeps/datasheet.toml` are schematic throughout. A bench's own command is given where it was run outside the sign-off run. The sign-off run is `signoff run signoff/ccia.toml` in `.ci/run` on a clean clone on 2026-12-25 at the three sign-off corners:

| Corner | Devices | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 27 C | 1.8 V | typical |
| ss_cold | slow | -20 C | 1.62 V | high |
| ff_hot | fast | 85 C | 1.98 V | low |

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | 0 V to VDD, common mode steady | differential input from the sensor |
| VCM | input | VDD/2 ± 50 mV | OTA input bias and output reference |
| OUT | output | 0.2 V to VDD - 0.2 V | VCM + 100 (INP - INN), into the ADC |
| PHI1, PHI2 | input | 0 V / VDD | non-overlapping 20 kHz chopping clocks, 200 ns of dead time |
| FBB | input | 0 V / VDD | 0 selects zero body bias, 1 selects 0.3 V forward bias |

A longer dead time raises the residual offset, and 1.5 us fails the offset row at ff_hot.

The testbenches drive INP and INN through 1 kOhm each, VCM through 10 kOhm, and PHI1, PHI2 and FBB through 1 kOhm with 10 ns edges. OUT is loaded by 1 kOhm and 5 pF.

With both clocks held low the input and feedback choppers open while every switch of the current choppers conducts, and OUT slews at 1.6 V/ms at tt, 0.5 V/ms at ss_cold and 4.3 V/ms at ff_hot, so it reaches a rail within a millisecond or less. The ripple-reduction loop holds its state meanwhile. After a stop of 0.2 ms with 2 mV present, OUT is back within 1 % of its level 0.27 ms to 0.32 ms after the clocks restart, and the triangle is under 2 mV 0.3 ms to 0.5 ms after (clocks_stopped bench, rows `clocks_restart` and `clocks_triangle`, extracted core). The ADC must not sample OUT while the clocks are stopped or within 0.5 ms of their restart.

## Electrical characteristics

Worst case over the three corners and both FBB settings, from the sign-off run of the present design on 2026-12-25 (`signoff run signoff/ccia.toml` in `.ci/run` on a clean clone, extracted core, the run of the README's table). The supply current at ss_cold and ff_hot is from the amplify bench at FBB = 1 (`signoff sim signoff/ccia.toml amplify`, extracted core), and the row judges tt only.

| Parameter | Limit | Worst | Typical (tt) | Unit |
|---|---|---|---|---|
| closed-loop gain, chopping | 39.5 to 40.5 | 39.984 (ss_cold) | 39.992 | dB |
| gain at 1 kHz relative to DC | at least -3 | -0.96 (ss_cold) | -0.53 | dB |
| input noise, 100 Hz to 1 kHz (estimate from .noise) | at most 90 | 63.6 (ff_hot, FBB = 1) | 61.5 (FBB = 1), 59.4 (FBB = 0) | nV/rtHz |
| residual input offset, ten mismatch samples at tt | ±100 | -27.6 | -27.6 to -7.6 | uV |
| triangle at OUT outside 2 us after each edge, ten mismatch samples at tt | at most 2 | 1.06 | 0.31 to 1.06 | mV |
| OTA phase margin in unity feedback, choppers static | at least 55 | 75.2 (ff_hot) | 77.9 | degrees |
| phase margin of the bulk-bias loop, FBB = 1, choppers static | at least 55 | 57.4 (ss_cold) | 57.6 | degrees |
| supply current | at most 8 (tt) | 9.11 (ff_hot), 4.41 (ss_cold) | 6.44 | uA |
| reference start-up from 0 V, 10 us ramp | at most 200 | 21.2 (ss_cold) | 6.5 | us |
| junction current at 85 C, FBB = 1, share of supply current | at most 10 | 0.29 | 0.27 | % |
| S - WELL, FBB = 1 | 0.25 to 0.35 | 0.290 to 0.315 | 0.302 | V |
| S - WELL, FBB = 0 | ±0.01 | 0.2e-6 | 0.2e-6 | V |
| largest S - WELL during start-up, 10 us ramp | at most 0.40 | 0.376 (tt) | 0.376 | V |
| error of an ADC sample after 100 us of acquisition, input-referred | ±10 | 8.1 (ss_cold) | 4.2 | uV |
| OUT back within 0.1 mV after a phase change, OUT at VCM - 0.5 V | at most 2 | 1.02 (ss_cold) | 0.72 | us |
| loop's time constant, model over transistors | 0.769 to 1.3 | 0.85 (ss_cold) | 1.18 | |

The residual offset with mismatch is run at tt only, in the sign-off run. The row binds at every corner, and at ss_cold a sample that settle holds fails it (see `signoff/pending`). Without mismatch the whole amplifier's chopped offset is -15.4 uV at tt, -6.3 uV at ss_cold and -31.8 uV at ff_hot with FBB = 1 (model bench, `offset_transistor_uv`, extracted core, sign-off run), and the model predicts -8.0 uV, +7.9 uV and -14.1 uV from the static offset alone. The rest depends on the chopping frequency and the dead time. The systematic part comes from the unchopped cascodes, whose drains sit at O1 on one side and at the mirror's gate on the other. The noise is estimated from `.noise` on the static signal path (choppers held in one phase), with the sources ahead of the current choppers folded around the odd harmonics of 20 kHz up to the ninth and the others kept at baseband, because ngspice has no periodic noise analysis. At tt with FBB = 1 the estimate splits into 37.6 nV/rtHz from the input pair, 45.1 nV/rtHz from the NMOS sinks and 12.2 nV/rtHz from the ripple-reduction loop at 100 Hz (noise bench, extracted core). The Python model's own estimate at tt with FBB = 1 is 56.7 nV/rtHz (model bench, `noise_model_nv`, extracted core, and 56.6 nV/rtHz on the schematic).

![Input noise estimate at tt with FBB = 1](noise_tt.png)

The plot is the noise bench's estimate at tt with FBB = 1 (drawn core extracted, ripple-reduction loop in), written by `make plots`. The band of the specification's row is shaded and its limit is the grey line.

The supply current limit holds at typical only. At ff_hot the reference current, which is proportional to absolute temperature over a res_high_po value, is about 40 % above typical.

## Ripple-reduction loop

Chopping removes the OTA's offset from the average of OUT, but the offset current still reaches the Miller capacitor as a square wave at the clock frequency and returns at OUT as a triangle of about 45 times the offset, peak to peak. The ripple-reduction loop (`rrl`) removes it where it is made. A 3.9 pF MIM senses OUT's slope through a 1 Mohm res_high_po into the virtual ground of a transimpedance, with a matching capacitor and resistor from VCM on the other side. A chopper on the amplifier's own phases demodulates the transimpedance's output, a gm-C integrator averages it, and a degenerated low-threshold pair turns the integrator's state into a differential current into the folding nodes XP and XN, ahead of the output chopper. The loop settles where the demodulated slope is zero, that is where the correction current cancels the offset current of the pair, the sinks and the mirror.

| Part | Value at tt | Reason |
|---|---|---|
| sense capacitor Cs, series resistor | 3.9 pF, 1 Mohm | the resistor spreads an ADC kick over about 4 us, so that little of it crosses a clock edge |
| transimpedance Rt | 58 Mohm, 1/gm of a follower at 0.76 nA | the integrator's offset over Cs Rt sets the residual triangle |
| integrator | 1.8 nA of tail, 17 nS, 19.7 pF between VI and VR | |
| correction pair | 177 nA of tail (136 nA at ss_cold), 0.44 uS | a correction range of about +-100 nA at every corner |
| supply current of the loop | 0.37 uA | |

The values are from the model bench's block runs of the loop at tt (`loop_gc_us`) and from operating points of the schematic. The supply current is the amplify bench's 6.43 uA at tt against 6.06 uA before the loop, with the drawn core extracted in both.

`settle` holds the integrator at zero correction (VI shorted to VR) while it acts, and releases it after the load gate (row `settle_loop_last`). The loop then removes the triangle with a time constant of 216 us at tt, 420 us to 440 us at ss_cold and 195 us at ff_hot (model bench, `loop_tau_transistor_us`, the integrator's state after a start 3 mV off zero, extracted core). The Python model predicts these from the loop's block runs within 0.85 to 1.18 (row `model_loop_tau`). A large triangle is first reduced at the integrator's slew rate, so at tt the ten samples fall under 2 mV for good 0.35 ms to 1.65 ms after the start, the largest triangles of 50 mV to 60 mV last (offset bench, `triangle_under_us`, sign-off run).

What the loop leaves is set by the integrator's own offset divided by Cs Rt. The model puts this floor at 0.54 mV at tt, 0.64 mV at ss_cold and 0.50 mV at ff_hot without mismatch (model bench, `loop_floor_model_mv`). At ff_hot OUT also carries about 2 mV peak to peak of a sawtooth at twice the clock frequency, a step at every phase change with a ramp back, which the loop does not sense because it does not change sign with the phase.

The triangle left by the loop, as OUT's peak-to-peak outside 2 us after each clock edge over the last ten periods of the offset bench (2.5 ms to 3 ms), over ten mismatch samples and both settings:

| Corner | Before the loop | With the loop | Run with the loop |
|---|---|---|---|
| tt | 13 mV to 69 mV | 0.31 mV to 1.06 mV | sign-off run, row `triangle`, extracted core |
| ss_cold | 5 mV to 89 mV | 0.23 mV to 2.49 mV in nine samples | `signoff sim sweeps/datasheet.toml offset --corner ss_cold`, schematic |
| ff_hot | 19 mV to 170 mV | 0.65 mV to 1.74 mV | `signoff sim sweeps/datasheet.toml offset --corner ff_hot`, schematic |

The figures before the loop are the offset bench's `ripple_mv` of the previous design, at tt with the drawn core extracted and at ss_cold and ff_hot on the schematic. At ss_cold the slowest of the nine samples is still settling at 2.5 ms (it falls under 2 mV for good at 2.65 ms to 2.7 ms). In the tenth sample at ss_cold (sample 6) the supply detector of `settle` reads the 1.62 V supply as low, so `settle` keeps the gates tied, the feedback open and the loop at zero correction throughout, and OUT carries a triangle of 55 mV to 56 mV and an offset of 78 uV to 84 uV. The amplifier does not amplify in a held sample, and a held sample of another seed fails the offset row. That is a fault of the detector's mismatch at the lowest supply, not of the loop, and it stands in `signoff/pending`.

The loop's noise enters at the folding nodes like the sinks' and adds 11.6 nV/rtHz to 12.7 nV/rtHz to the input noise estimate (noise bench, `split_rrl_nv`, estimate from `.noise`, extracted core). With both clocks held low the demodulator's four switches all conduct, so the integrator's input is shorted and the loop holds its state.

## Forward body bias

The technique is the tunable body bias of Bero and Nyathi (Bulk CMOS Device Optimization for High-Speed and Ultra-Low Power Operations, Sections III and V), where the bulks of the PMOS devices of 180 nm logic are switched between the supply and a forward-biasing voltage to trade static power for speed. Here it is moved to 1.8 V analog devices. With FBB = 1 the well of the input pair (WELL) lies 0.30 V below the pair's common source S, which lowers the pair's threshold by about 0.1 V and S with it, so the tail gets that much more room under VDD.

Both settings meet every row of the sign-off run. The table gives what forward bias changes. The common-mode steps are the largest after which every headroom and well-bias row still holds, and the noise is the estimate from `.noise` at 100 Hz.

| Figure | Corner | FBB = 0 | FBB = 1 | Run |
|---|---|---|---|---|
| tail over its saturation voltage, VCM at VDD/2 + 50 mV | ss_cold | 119.8 mV | 217.1 mV | headroom bench, extracted core |
| tail over its saturation voltage, VCM at VDD/2 + 50 mV | tt | 363.9 mV | 456.2 mV | headroom bench, extracted core |
| largest common-mode step, upward | ss_cold | +120 mV | +230 mV | recovery_cmstep, schematic, before the loop |
| largest common-mode step, upward | tt | +370 mV | +460 mV | recovery_cmstep, schematic, before the loop |
| largest common-mode step, downward | ss_cold | -410 mV | -390 mV | recovery_cmstep, schematic, before the loop |
| largest common-mode step, downward | tt | -420 mV | -410 mV | recovery_cmstep, schematic, before the loop |
| input noise (estimate from .noise) | tt | 59.4 nV/rtHz | 61.5 nV/rtHz | noise bench, extracted core |
| input noise (estimate from .noise) | ss_cold | 60.4 nV/rtHz | 61.9 nV/rtHz | noise bench, extracted core |
| input noise (estimate from .noise) | ff_hot | 61.5 nV/rtHz | 63.6 nV/rtHz | noise bench, extracted core |
| gm of one side of the pair | tt | 18.7 uS | 18.3 uS | headroom bench, extracted core |
| gm/Id of the pair | tt | 18.1 /V | 17.6 /V | headroom bench, extracted core |
| gate capacitance of one side of the pair | tt | 251 fF | 295 fF | headroom bench, extracted core |

The headroom and noise runs are `signoff sim signoff/ccia.toml headroom --corner tt,ss_cold,ff_hot` and `signoff sim signoff/ccia.toml noise --corner tt,ss_cold,ff_hot`, both settings, and the common-mode steps are those of doc/recovery.md (`make recovery`). The tail's margin at ss_cold rises by 97 mV, close to the 100 mV threshold shift of pfet_01v8_lvt at that corner (see the table of threshold values below). Forward bias does not improve the noise. The pair's gm/Id falls and its gate capacitance rises, so the pair's own share of the estimate rises from 36.0 nV/rtHz to 37.6 nV/rtHz at tt and the sinks' share from 43.9 nV/rtHz to 45.1 nV/rtHz.

FBB = 1 should be chosen where the inputs' common mode can rise after power-up, because it nearly doubles the upward step that the amplifier tolerates at ss_cold as well as the tail's margin there. FBB = 0 should be chosen where the common mode is fixed and the lowest noise is wanted, and where the supply ramps slowly from 0 V, since a 10 ms ramp takes the well's forward bias past the project's 0.40 V at ss_cold (see Start-up and recovery). FBB must be set before power-up and held, because no recorded run switches it while the amplifier runs.

### Implementation

Four things had to change from the logic technique.

- Well isolation. Only the input pair, its cascodes and its dummies sit in the switched n-well. Every other PMOS keeps its well on VDD or on its own source, so the forward bias reaches no other junction.
- Junction turn-on. The well follows S at 0.30 V below it, generated by `bulkgen` from the reference current with a drop current that falls with temperature. The forward current of the pair's junctions at 85 C is 19.5 nA to 23.5 nA, 0.26 % to 0.30 % of the supply current (junction bench, extracted core, `signoff sim signoff/ccia.toml junction --corner tt,ss_cold,ff_hot`), and 7.4 nA to 8.9 nA on the schematic (the same with `--schematic`). The extracted figure overstates the junction. Both dummies of `inpair` have their source and drain on S, and Magic gives one of them the whole S net's source area (48.7 um2), the other none and the eight pair fingers their own, so the extracted netlist carries 1.83 times the drawn junction area and perimeter on S.
- The vertical PNP. Each p+ source of the pair is the emitter of a vertical PNP whose base is the n-well (WELL) and whose collector is the p-substrate (VSS). Its emitter current leaves S and is taken from the tail current, and its collector current returns to VSS without passing through the pair's drains. Its base current enters WELL and is sunk by `bulkmux` and `bulkgen`, which drive the well. The MOS models leave this device out, so no sign-off run contains it. Scaled by emitter area from the kit's 0.68 um pnp_05v5 to the pair's 49 um2 of p+ on S, its collector current at ff_hot is 3.2 nA at 0.30 V of forward bias, 14.5 nA at 0.35 V and 69 nA at 0.40 V (pnp bench, the kit's device alone, `signoff sim sweeps/datasheet.toml pnp --corner ff_hot`), against a tail current of 2 uA. This is why the bias is held at 0.30 V, and why the project's rows allow at most 0.40 V during start-up and common-mode steps. A fast rise of S by about 0.3 V (a common-mode step of the inputs) takes the bias to at most 0.375 V at every corner (steps bench, extracted core).
- Threshold values. The low-threshold pfet_01v8_lvt at L = 2 um is used for the pair, because the standard pfet_01v8 has a threshold above 1 V at tt and ss_cold and would put S above a 1.62 V supply.

The threshold values below are the BSIM4 model's own `vth`, read through ngspice's `@m...[vth]` on a single 14/2 device with the source on VDD and the drain 0.1 V below it. They are not constant-current thresholds. With forward bias the well is 0.3 V below the source (thresholds bench, model of single devices, `signoff sim sweeps/datasheet.toml thresholds --corner tt,ss_cold,ff_hot`).

| Device, W/L = 14/2 | Corner | Threshold, no body bias | Threshold, 0.3 V forward bias | Shift |
|---|---|---|---|---|
| pfet_01v8 | tt | 1.048 V | 0.962 V | 86 mV |
| pfet_01v8 | ss_cold | 1.131 V | 1.047 V | 84 mV |
| pfet_01v8 | ff_hot | 0.949 V | 0.860 V | 88 mV |
| pfet_01v8_lvt | tt | 0.470 V | 0.368 V | 103 mV |
| pfet_01v8_lvt | ss_cold | 0.653 V | 0.553 V | 100 mV |
| pfet_01v8_lvt | ff_hot | 0.267 V | 0.161 V | 106 mV |

![OUT of the amplify bench at tt with FBB = 1](amplify_out.png)

The step response above is OUT of the amplify bench at tt with FBB = 1 (drawn core extracted, `make plots`) for an input of 0, then +5 mV, then -5 mV.

## Driving the ADC

A SAR ADC that reconnects its discharged 5 pF sampling capacitor through 1 kOhm pulls OUT down by 1.20 V to 1.36 V (acquire bench, `kick_mv`, every corner, extracted core). The second stage's load has a quasi-floating gate coupled to O1, so it sources that charge at once. The kick also reaches the ripple-reduction loop through Cs, shifts its correction a little, and leaves a small triangle that decays with the loop's time constant. The sample's input-referred error against a continuously tracking amplifier is:

| Acquisition time | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 us | 0.8 to 1.3 uV | 5.5 to 5.6 uV | -11.9 to -11.5 uV |
| 50 us | 5.6 to 5.7 uV | 11.2 to 11.3 uV | -1.3 to -1.1 uV |
| 100 us | 4.1 to 4.2 uV | 8.0 to 8.1 uV | 1.4 to 1.5 uV |
| 200 us | 2.4 to 2.5 uV | 4.7 uV | 1.5 to 1.6 uV |

Each entry spans both FBB settings (acquire bench, `err10_uv` to `err200_uv`, extracted core, sign-off run). The acquisition time must be at least 100 us for the specification's ±10 uV, which row `acquire_error` holds at every corner.

OUT also carries spikes at the phase changes. They are charge of the choppers, not offset, and their size grows with OUT - VCM. With OUT at VCM - 0.5 V, OUT is back within 0.1 mV of its ramp 0.72 us to 1.02 us after a dead time begins (amplify bench, `spike_return_us`, row `spike_return`, extracted core). The ADC's 5 pF, always tracking through 1 kOhm, keeps 6.2 mV to 6.8 mV of a spike at its worst instant just after a phase change (`signoff sim sweeps/datasheet.toml amplify_adc`, `spike_mv` on the capacitor, schematic). A sample must therefore not end within 2 us after a clock edge, which is the keep-out that the triangle rows use.

The ADC should sample synchronously with the chopping clock, in the middle of a phase, where neither the spikes nor a kick's recovery meet an edge. With the loop settled the triangle is at most 1.0 mV peak to peak at tt over ten mismatch samples (10 uV at the input, row `triangle`), so a sample anywhere outside the keep-out is within that of the average. After a kick 0.1 us before a clock edge the triangle is under 2 mV again by the end of the period that holds the kick, 50 us after it, at every corner (kick bench, row `kick_recovery`).

## Input and output range

These are recorded runs of the schematic (`signoff sim sweeps/datasheet.toml input_cm` and `swing`). With the input common mode held steady at 0 V, VDD/4, VDD/2, 3 VDD/4 or VDD from power-up, the gain is 39.979 dB to 39.998 dB at tt, ss_cold and ff_hot. At ss_cold (1.62 V), OUT driven to 0.201 V and to 1.418 V keeps 39.98 dB to 39.99 dB, with a mid-point linearity error of -0.08 % and +0.04 %. A step of the input common mode is a different matter, since it reaches the gates through Cin (see Start-up and recovery).

## Supply and common-mode rejection

Chopped runs with a 20 mV sine on the supply and a 100 mV common-mode sine on both inputs (`signoff sim sweeps/datasheet.toml rejection`, schematic, FBB = 0 and 1), referred to the input by the gain of 100:

| Corner | PSRR, 100 Hz | PSRR, 1 kHz | CMRR, 100 Hz | CMRR, 1 kHz |
|---|---|---|---|---|
| tt | 76.1 dB | 56.7 dB | 107.9 dB | 106.0 dB |
| ss_cold | 73.4 dB | 54.5 dB | 119.3 dB | 102.6 dB |
| ff_hot | 76.9 dB | 59.0 dB | 102.2 dB | 108.5 dB |

Each figure is the lower of the two settings. The PSRR is weak and falls by about 20 dB a decade, so 20 mV of supply ripple at 1 kHz appears as 30 uV to 38 uV at the input. The supply must be filtered or regulated accordingly. The slope suggests a disturbance entering after the input chopper and suppressed only by the loop gain, which is not yet confirmed by a run.

## Start-up and recovery

The reference starts from 0 V within 20 us of a 10 us supply ramp at every corner (startup bench, extracted core), and within 8.5 us when it runs alone (block_reference bench, schematic). The input gates and the second stage's load gate are held only by pseudo-resistors, so the block `settle` puts them in a known state after every start. Its supply detector resets a timer:

- it trips at 1.43 V to 1.56 V on a rising supply and at 1.34 V to 1.42 V on a falling one, at 1 V/ms over the three corners;
- it has 25 mV to 33 mV of hysteresis on slow ramps;
- it draws 0.24 uA at ss_cold to 0.44 uA at ff_hot (block_settle bench, schematic).

Until the timer runs out, VGP and VGN are tied to VCM and the load gate to VBP, CP and CN are held at the inputs' mean, and OUT is opened from the feedback capacitors. The gates are released 3.0 ms to 4.3 ms after the detector trips, the input and feedback paths 0.33 ms to 1.7 ms later, and the load gate last. After a 10 us ramp from 0 V the load gate is released, and the output is valid, 3.5 ms to 7.5 ms after the start (powerup bench, extracted core). A dip to 1.3 V runs the same sequence again, and so does a start from 0 V. A dip that stops the reference without reaching 0 V (to 0.8 V, for example) leaves the timer latched, so the sequence does not run again.

After a 10 us ramp or a dip to 1.3 V, with 2 mV of input present throughout (powerup bench, rows `powerup_supply`, `powerup_ripple`, `powerup_bias`, `dip_supply`, `dip_ripple` and `dip_bias`):

- the supply current is 6.56 uA at tt;
- OUT's peak-to-peak excursion is at most 9.7 mV at every corner and setting;
- S - WELL stays at or below 0.371 V (extracted core, sign-off run).

The first cut without `settle` drew 14.1 uA at tt after the same start (powerup bench on the first cut, schematic).

On a 10 ms ramp from 0 V the supply current, the ripple and the release times after the detector trips are those of the short ramp (`make powerup-long`, powerup and startup benches, extracted core, recorded in doc/powerup-long.md). With FBB = 1 at ss_cold that record reads 0.386 V of S - WELL. The extracted netlist carries 1.83 times the drawn junction area on S (see Forward body bias), and the junction holds the well up, so this figure is low. On the schematic the same start reads 0.419 V while the supply passes about 1.0 V, above the 0.40 V of the project's rows (startup bench, schematic, `signoff sim signoff/ccia.toml startup --schematic --corner ss_cold --at ramp=10m --at fbb=1`). This is open in `signoff/pending`, and a supply that ramps that slowly should start with FBB = 0.

The pseudo-resistors' resistance changes by about 1600 times between tt and ss_cold (block_switch bench, schematic), so any charge that an overload leaves on the gates acts as an offset until it leaks away, and a step of the input common mode reaches the gates almost whole through Cin. The recorded recovery runs (`make recovery`, doc/recovery.md, schematic) were made on the design before the ripple-reduction loop (commit e439112), and their rerun with the loop in is open in `signoff/pending`. They give these figures:

- After a railed start, the gates' error decays with a time constant of 0.25 s at tt, 6 min at ss_cold and 1 ms at ff_hot (recovery_gates). It falls under 10 uV at the input after 1.7 s, 42 min and 6.8 ms. A chopped run over the first 12 ms agrees within 3 % where it can be read (recovery_railed).
- A step of the input common mode moves both gates by about 0.99 of the step, and they return to VCM over the same time constants. In chopped runs of the whole amplifier (recovery_cmstep, schematic), the gain, S - WELL and every headroom row hold after a step of up to +120 mV or -390 mV over tt and ss_cold and both settings, and the gain alone stays within the specification up to +260 mV and -540 mV. Beyond that the tail and mirror (upward) or the pair (downward) leave saturation, the loop's bandwidth falls, and OUT settles too slowly to meet the gain row. The static gain limit of +321 mV (recovery_cm) is no step limit, since the chopped run at ss_cold with FBB = 0 reads 38.45 dB after +290 mV.

A larger step, or a railed start, leaves the amplifier out of its rows until the pseudo-resistors bring the gates back. Forward bias widens the upward range (see Forward body bias), but at ss_cold with FBB = 1 a step above about +290 mV leaves S - WELL above 0.35 V, and from +400 mV it exceeds 0.40 V (recovery_cmstep, schematic, before the loop).

## Curves

![Chopped gain against frequency at tt, FBB = 1, schematic](curve_gain.png)

Chopped gain against frequency at tt with FBB = 1: -0.55 dB at 1 kHz and -6.4 dB at 5 kHz relative to the DC gain of 39.992 dB (curve_gain, `make recovery`, schematic, before the loop).

![S - WELL against temperature at tt devices and 1.8 V, schematic](curve_bias.png)

S - WELL against temperature at tt devices and 1.8 V: 0.316 V at -20 C to 0.287 V at 85 C with FBB = 1, and 0 V with FBB = 0 (curve_bias operating points, checked by chopped amplify runs at -20 C and 85 C, `make recovery`, schematic, before the loop).

## Layout

The input chopper, the input pair with its well, and the bulk mux are drawn in Magic from the kit's device generators (`layout/`, `make layout`). `signoff run signoff/core.toml` of 2026-12-25 found no DRC error in KLayout's or Magic's rules and an LVS match for each cell, and gave these areas and block figures on the extracted netlists, at every corner:

| Cell | Size | Area | Contents | Block row on the extracted cell |
|---|---|---|---|---|
| `chop_in` | 24.1 x 15.0 um | 363 um2 | four transmission gates of 32/0.15, each device as four 8 um fingers, the CN half the mirror image of the CP half | on-resistance within 0.1 V of mid-rail at most 20 kOhm: 15.9 kOhm (ss_cold) |
| `inpair` | 36.2 x 40.4 um | 1462 um2 | eight 14/2 pair fingers ABBA BAAB between two dummies, four cascodes below, one n-well with its n-tap ring on WELL, p-tap ring on VSS | gm of one side at 1 uA at least 15 uS: 16.0 uS (ff_hot, FBB = 1) to 19.7 uS |
| `bulkmux` | 55.9 x 60.9 um | 3400 um2 | select inverter, sixteen 1/4 passes in one n-well on VDD, 54 x 54 um boot MIM | S - WELL 0.282 V to 0.293 V with FBB = 1 and within 1.5 mV of 0 with FBB = 0 |

![inpair](layout_inpair.png)

![chop_in](layout_chop_in.png)

![bulkmux](layout_bulkmux.png)

The pictures are drawn by `make views` from the GDS that `signoff extract` writes. The extraction is capacitance only. The extracted netlists that every run of `signoff/ccia.toml` simulates (here those of the noise bench's run) give the well 169.5 fF to the substrate under `inpair` and 48.7 fF under the boot capacitor's bottom plate, 218 fF in all, where the schematic carried an estimate of 100 fF. Magic also counts the overlap of the capacitor's metal3 and metal4 plates as 252 fF of wiring between S and WELL, beside the MIM model's own 5.86 pF at tt, so the extracted boot capacitor is about 4 % larger than drawn.
