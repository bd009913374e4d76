# CCIA datasheet

The CCIA is a capacitively coupled chopper instrumentation amplifier for the SKY130 process. It amplifies the differential voltage of a resistive bridge or a thermocouple by 100 (40 dB) and drives the SAR ADC of a microcontroller with a single-ended output referred to VCM. The input is chopped at 20 kHz ahead of MIM input capacitors, so the sensor sees no DC path into the chip and its common mode may sit anywhere from 0 V to VDD when it is steady (input_cm run, see Input and output range). A pin selects forward body bias of the PMOS input pair, which keeps the amplifier in saturation at 1.62 V in the slow cold corner.

Every figure names its run and says whether it comes from the schematic or from the extracted core. The input chopper, the input pair and the bulk mux are drawn (see Layout), and the sign-off run simulates them from their extracted netlists with every other block from its schematic. Figures marked "extracted core" come from such a run, and the recorded runs outside CI (`make recovery`, `make crossings`, `make powerup-long` and the benches of `sweeps/`) are schematic throughout. The sign-off run is `signoff run signoff/ccia.toml` of 2026-12-24 at the three sign-off corners:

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
| PHI1, PHI2 | input | 0 V / VDD | non-overlapping 20 kHz chopping clocks, at least 200 ns of dead time |
| FBB | input | 0 V / VDD | 0 selects zero body bias, 1 selects 0.3 V forward bias |

The testbenches drive INP and INN through 1 kOhm each, VCM through 10 kOhm, and PHI1, PHI2 and FBB through 1 kOhm with 10 ns edges. OUT is loaded by 1 kOhm and 5 pF.

## Electrical characteristics

Worst case over the three corners and both FBB settings, from the sign-off run of the present design on 2026-12-24 (`signoff run signoff/ccia.toml`, extracted core, the run of the README's table). The supply current at ss_cold and ff_hot is from the amplify bench of the same run, and the row judges tt only.

| Parameter | Limit | Worst | Typical (tt) | Unit |
|---|---|---|---|---|
| closed-loop gain, chopping | 39.5 to 40.5 | 39.983 (ss_cold) | 39.991 | dB |
| gain at 1 kHz relative to DC | at least -3 | -0.97 (ss_cold) | -0.55 | dB |
| input noise, 100 Hz to 1 kHz (estimate from .noise) | at most 90 | 62.4 (ff_hot, FBB = 1) | 60.2 (FBB = 1), 58.2 (FBB = 0) | nV/rtHz |
| residual input offset, ten mismatch samples at tt | ±100 | -25.4 | -25.4 to -6.7 | uV |
| OTA phase margin in unity feedback, choppers static | at least 55 | 99.0 (ff_hot) | 101.7 | degrees |
| supply current | at most 8 (tt) | 8.61 (ff_hot), 4.13 (ss_cold) | 6.06 | uA |
| reference start-up from 0 V, 10 us ramp | at most 200 | 19.4 (ss_cold) | 7.9 | us |
| junction current at 85 C, FBB = 1, share of supply current | at most 10 | 0.30 | 0.28 | % |
| S - WELL, FBB = 1 | 0.25 to 0.35 | 0.290 to 0.315 | 0.302 | V |
| S - WELL, FBB = 0 | ±0.01 | 0.2e-6 | 0.2e-6 | V |
| largest S - WELL during start-up, 10 us ramp | at most 0.40 | 0.382 (tt) | 0.382 | V |
| error of an ADC sample after 100 us of acquisition, input-referred | ±10 | 1.8 (ss_cold) | 0.3 | uV |

The residual offset with mismatch is run at tt only, as the row asks. Without mismatch the whole amplifier's chopped offset is -14.9 uV at tt, -5.6 uV at ss_cold and -30.6 uV at ff_hot with FBB = 1 (model bench, `offset_transistor_uv`, extracted core), and the model predicts -7.4 uV, +8.6 uV and -12.5 uV from the static offset alone. The rest depends on the chopping frequency and the dead time. The systematic part comes from the unchopped cascodes, whose drains sit at O1 on one side and at the mirror's gate on the other. The noise is estimated from `.noise` on the static signal path (choppers held in one phase), with the sources ahead of the current choppers folded around the odd harmonics of 20 kHz up to the ninth and the others kept at baseband, because ngspice has no periodic noise analysis. At tt with FBB = 1 the estimate splits into 37.6 nV/rtHz from the input pair and 45.1 nV/rtHz from the NMOS sinks at 100 Hz (noise bench, extracted core). The Python model's own estimate at tt with FBB = 1 is 56.7 nV/rtHz (model bench, `noise_model_nv`, extracted core, and 56.6 nV/rtHz on the schematic).

![Input noise estimate at tt with FBB = 1](noise_tt.png)

The plot is the noise bench's estimate at tt with FBB = 1 (schematic), written by `make plots`. The band of the specification's row is shaded and its limit is the grey line.

The supply current limit holds at typical only. At ff_hot the reference current, which is proportional to absolute temperature over a res_high_po value, is about 40 % above typical.

## Forward body bias

The technique is the tunable body bias of Bero and Nyathi (Bulk CMOS Device Optimization for High-Speed and Ultra-Low Power Operations, Sections III and V), where the bulks of the PMOS devices of 180 nm logic are switched between the supply and a forward-biasing voltage to trade static power for speed. Here it is moved to 1.8 V analog devices, and four things had to change.

- Well isolation. Only the input pair, its cascodes and its dummies sit in the switched n-well (WELL). Every other PMOS keeps its well on VDD or on its own source, so the forward bias reaches no other junction.
- Junction turn-on. The well follows the pair's common source S at a fixed 0.30 V below it, generated by `bulkgen` from the reference current with a drop current that falls with temperature, and never more than 0.40 V. The forward current of the pair's junctions at 85 C is 19.5 nA to 23.5 nA, 0.26 % to 0.30 % of the supply current (junction bench, extracted core), and 7 nA to 9 nA on the schematic. The drawn diffusions are those of the schematic, but Magic gives the whole area and perimeter of the S net to one of the twelve devices on it and none to the others, and the models then count more junction. A check of twelve devices at 27 C reads 0.71 nA for the extracted description against 0.09 nA for the schematic's, so the extracted figure overstates the junction.
- The vertical PNP. Each p+ source in the well is the emitter of a PNP whose base is the well and whose collector is the substrate, and the MOS models leave it out. Scaled by emitter area from the kit's 0.68 um pnp_05v5 to the pair's 49 um2 of p+ on S, its collector current at ff_hot is 3.2 nA at 0.30 V of forward bias, 14.5 nA at 0.35 V and 69 nA at 0.40 V (`signoff sim sweeps/datasheet.toml pnp --corner ff_hot`). This is why the bias is held at 0.30 V and never above 0.40 V, also during start-up. A fast rise of S by about 0.3 V (a common-mode step of the inputs) takes the bias to at most 0.38 V at every corner (steps bench, extracted core).
- Threshold values. The low-threshold pfet_01v8_lvt at L = 2 um is used for the pair, because the standard pfet_01v8 needs about 1 V of source-gate voltage at these currents and would put S above a 1.62 V supply. With FBB = 1 the tail's margin over its saturation voltage rises from 120 mV to 217 mV at ss_cold with VCM at VDD/2 + 50 mV (headroom bench, extracted core), about the 95 mV threshold shift expected. Forward bias does not improve the noise. The gm of one side of the pair at tt falls from 18.7 uS to 18.3 uS, because the slope factor rises, and its gate capacitance rises from 251 fF to 295 fF.

Switching FBB while the amplifier runs has been simulated on the bulk blocks alone, where S dips by about 0.12 V when FBB goes from 1 to 0. Its effect on OUT has not been simulated.

![OUT of the amplify bench at tt with FBB = 1](amplify_out.png)

The step response above is OUT of the amplify bench at tt with FBB = 1 (schematic, `make plots`) for an input of 0, then +5 mV, then -5 mV.

## Driving the ADC

A SAR ADC that reconnects its discharged 5 pF sampling capacitor pulls OUT down by about 1.3 V. The second stage's load has a quasi-floating gate coupled to O1, so it sources that charge at once, and the sample is within 1.8 uV (input-referred) of a continuously tracking one after 100 us of acquisition at every corner (acquire bench, extracted core). The acquisition time must therefore be at least 100 us. With the ADC's gate open, OUT dips by about 190 mV for about 10 ns at each phase change and is back within a few millivolts after 0.3 us (acquire bench, tt, FBB = 1), a spike that a 5 pF sample through 1 kOhm does not follow.

The OTA's own offset (about 1.5 mV sigma) is chopped, so its average is removed, but it returns as a triangle at the chopping frequency. The model bench's ten draws give 0.75 mV sigma on the extracted core and 1.57 mV on the schematic (`vos_sigma_uv`), and the same OTA deck with 24 further seeds gives 1.51 mV and 1.44 mV, so the low figure is the draw. Over ten mismatch samples the peak-to-peak excursion of OUT is 13 mV to 69 mV at tt (offset bench, `ripple_mv`, extracted core), and 5 mV to 89 mV at ss_cold and 19 mV to 170 mV at ff_hot, both settings (`signoff sim sweeps/datasheet.toml offset`, schematic). A sample taken at an arbitrary instant of the period therefore carries up to 1.7 mV of input-referred error. The ADC must sample synchronously with the chopping clock, at the same point of every period, or average its samples over whole chopping periods. The model predicts each sample's ripple within 0.81 to 1.01 of the transistors at tt (row `model_ripple`, extracted core). Nine samples agree within 1 %, and one reads 0.81, where the transistors show 29.4 mV against the model's 23.9 mV. A ripple-reduction loop is planned for a later revision.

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

Until the timer runs out, VGP and VGN are tied to VCM and the load gate to VBP, CP and CN are held at the inputs' mean, and OUT is opened from the feedback capacitors. The gates are released 3.0 ms to 4.3 ms after the detector trips, the input and feedback paths 0.33 ms to 1.7 ms later, and the load gate last. After a 10 us ramp from 0 V the load gate is released, and the output is valid, 3.5 ms to 7.5 ms after the start (powerup bench, extracted core). After every dip below the falling trip the same sequence runs again.

After a 10 us ramp or a dip to 1.3 V, with 2 mV of input present throughout (powerup bench, rows `powerup_supply`, `powerup_ripple`, `powerup_bias`, `dip_supply`, `dip_ripple` and `dip_bias`):

- the supply current is 6.19 uA at tt;
- OUT's peak-to-peak excursion is at most 13.2 mV at every corner and setting;
- S - WELL stays at or below 0.379 V (extracted core).

The first cut without `settle` drew 14.1 uA at tt after the same start.

On a 10 ms ramp from 0 V (`make powerup-long`, doc/powerup-long.md) the supply current, ripple and release times are those of the short ramp. With FBB = 1 at ss_cold, however, S - WELL reaches 0.419 V while the supply passes about 1.0 V, above the 0.40 V of the project's rows (schematic, and the extracted core with the pair's diffusions given one to a device). The extracted core as Magic writes it reads 0.386 V, because it gives the whole S diffusion to one device and so overstates the junction that holds the well up. This is open in `signoff/pending`, and a supply that ramps that slowly should start with FBB = 0.

The pseudo-resistors' resistance changes by about 1600 times between tt and ss_cold (block_switch bench, schematic), so any charge that an overload leaves on the gates acts as an offset until it leaks away, and a step of the input common mode reaches the gates almost whole through Cin. The recorded recovery runs (`make recovery`, doc/recovery.md, schematic, made on the present design) give these figures:

- After a railed start, the gates' error decays with a time constant of 0.25 s at tt, 6 min at ss_cold and 1 ms at ff_hot (recovery_gates). It falls under 10 uV at the input after 1.7 s, 42 min and 6.8 ms. A chopped run over the first 12 ms agrees within 3 % where it can be read (recovery_railed).
- A step of the input common mode moves both gates by about 0.99 of the step, and they return to VCM over the same time constants. Every headroom and well-bias row still holds after a step of up to +123 mV or -392 mV over tt and ss_cold and both settings, and each limit was confirmed by a chopped run (recovery_cm, recovery_cmstep). The gain stays within the specification up to +321 mV and -605 mV.

A larger step, or a railed start, leaves the amplifier out of its rows until the pseudo-resistors bring the gates back.

## Curves

![Chopped gain against frequency at tt, FBB = 1, schematic](curve_gain.png)

Chopped gain against frequency at tt with FBB = 1: -0.55 dB at 1 kHz and -6.4 dB at 5 kHz relative to the DC gain of 39.992 dB (curve_gain, `make recovery`, schematic).

![S - WELL against temperature at tt devices and 1.8 V, schematic](curve_bias.png)

S - WELL against temperature at tt devices and 1.8 V: 0.316 V at -20 C to 0.287 V at 85 C with FBB = 1, and 0 V with FBB = 0 (curve_bias operating points, checked by chopped amplify runs at -20 C and 85 C, `make recovery`, schematic).

## Layout

The input chopper, the input pair with its well, and the bulk mux are drawn in Magic from the kit's device generators (`layout/`, `make layout`). `signoff run signoff/core.toml` of 2026-12-24 found no DRC error in KLayout's or Magic's rules and an LVS match for each cell, and gave these areas and block figures on the extracted netlists, at every corner:

| Cell | Size | Area | Contents | Block row on the extracted cell |
|---|---|---|---|---|
| `chop_in` | 24.1 x 15.0 um | 363 um2 | four transmission gates of 32/0.15, each device as four 8 um fingers, the CN half the mirror image of the CP half | on-resistance within 0.1 V of mid-rail at most 20 kOhm: 15.9 kOhm (ss_cold) |
| `inpair` | 36.2 x 40.4 um | 1462 um2 | eight 14/2 pair fingers ABBA BAAB between two dummies, four cascodes below, one n-well with its n-tap ring on WELL, p-tap ring on VSS | gm of one side at 1 uA at least 15 uS: 16.0 uS (ff_hot, FBB = 1) to 19.7 uS |
| `bulkmux` | 55.9 x 60.9 um | 3400 um2 | select inverter, sixteen 1/4 passes in one n-well on VDD, 54 x 54 um boot MIM | S - WELL 0.282 V to 0.293 V with FBB = 1 and within 1.5 mV of 0 with FBB = 0 |

![inpair](layout_inpair.png)

![chop_in](layout_chop_in.png)

![bulkmux](layout_bulkmux.png)

The pictures are drawn by `make views` from the GDS that `signoff extract` writes. The extraction is capacitance only. It gives the well 169.5 fF to the substrate under `inpair` and 48.7 fF under the boot capacitor's bottom plate, 218 fF in all, where the schematic carried an estimate of 100 fF. Magic also counts the overlap of the capacitor's metal3 and metal4 plates as 252 fF of wiring between S and WELL, beside the MIM model's own 5.86 pF at tt, so the extracted boot capacitor is about 4 % larger than drawn.
