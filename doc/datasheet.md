# CCIA datasheet

The CCIA is a capacitively coupled chopper instrumentation amplifier for the SKY130 process. It amplifies the differential voltage of a resistive bridge or a thermocouple by 100 (40 dB) and drives the SAR ADC of a microcontroller with a single-ended output referred to VCM. The input is chopped at 20 kHz ahead of MIM input capacitors, so the sensor sees no DC path into the chip and its common mode may sit anywhere from 0 V to VDD. A pin selects forward body bias of the PMOS input pair, which keeps the amplifier in saturation at 1.62 V in the slow cold corner.

Every figure in this document is from the schematic (no block is drawn yet) and names its run. The sign-off run is `signoff run signoff/ccia.toml` of 2026-12-24 at the three sign-off corners:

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

Worst case over the three corners and both FBB settings, from the sign-off run.

| Parameter | Limit | Worst | Typical (tt) | Unit |
|---|---|---|---|---|
| closed-loop gain, chopping | 39.5 to 40.5 | 39.980 (ss_cold) | 39.989 | dB |
| gain at 1 kHz relative to DC | at least -3 | -1.01 (ss_cold) | -0.58 | dB |
| input noise, 100 Hz to 1 kHz (estimate) | at most 90 | 63.7 (ff_hot, FBB = 1) | 61.4 (FBB = 1), 59.3 (FBB = 0) | nV/rtHz |
| residual input offset, ten mismatch samples at tt | ±100 | -34.5 | -34.5 to +2.8 | uV |
| OTA phase margin in unity feedback, choppers static | at least 55 | 100.1 (ff_hot) | 102 | degrees |
| supply current | at most 8 (tt) | 8.06 (ff_hot) | 5.67 | uA |
| reference start-up from 0 V, 10 us ramp | at most 200 | 7.3 (ss_cold) | 6.3 | us |
| junction current at 85 C, FBB = 1, share of supply current | at most 10 | 0.113 | 0.109 | % |
| S - WELL, FBB = 1 | 0.25 to 0.35 | 0.291 to 0.308 | 0.298 | V |
| S - WELL, FBB = 0 | ±0.01 | 0.4e-6 | 0.4e-6 | V |
| largest S - WELL during start-up | at most 0.40 | 0.322 (ss_cold) | 0.299 | V |
| error of an ADC sample after 100 us of acquisition, input-referred | ±10 | 2.0 (ss_cold) | 0.4 | uV |

The residual offset with mismatch is run at tt only, as the row asks. Without mismatch the whole amplifier's chopped offset is -15.7 uV at tt, -4.7 uV at ss_cold and -31.9 uV at ff_hot with FBB = 1 (model bench, `offset_transistor_uv`, schematic), and the model predicts -8.1 uV, -3.6 uV and -13.7 uV from the static offset alone. The rest depends on the chopping frequency and the dead time. The systematic part comes from the unchopped cascodes, whose drains sit at O1 on one side and at the mirror's gate on the other. The noise is estimated from `.noise` on the static signal path (choppers held in one phase), with the sources ahead of the current choppers folded around the odd harmonics of 20 kHz up to the ninth and the others kept at baseband, because ngspice has no periodic noise analysis. At tt with FBB = 1 the estimate splits into 38 nV/rtHz from the input pair and 46 nV/rtHz from the NMOS sinks at 100 Hz (noise bench). The Python model's own estimate at tt with FBB = 1 is 61.4 nV/rtHz (model bench, `noise_model_nv`).

![Input noise estimate at tt with FBB = 1](noise_tt.png)

The plot is the noise bench's estimate at tt with FBB = 1 (schematic), written by `make plots`. The band of the specification's row is shaded and its limit is the grey line.

The supply current limit holds at typical only. At ff_hot the reference current, which is proportional to absolute temperature over a res_high_po value, is about 40 % above typical.

## Forward body bias

The technique is the tunable body bias of Bero and Nyathi (Bulk CMOS Device Optimization for High-Speed and Ultra-Low Power Operations, Sections III and V), where the bulks of the PMOS devices of 180 nm logic are switched between the supply and a forward-biasing voltage to trade static power for speed. Here it is moved to 1.8 V analog devices, and four things had to change.

- Well isolation. Only the input pair, its cascodes and its dummies sit in the switched n-well (WELL). Every other PMOS keeps its well on VDD or on its own source, so the forward bias reaches no other junction.
- Junction turn-on. The well follows the pair's common source S at a fixed 0.30 V below it, generated by `bulkgen` from the reference current with a drop current that falls with temperature, and never more than 0.40 V. The forward current of the pair's junctions at 85 C is 7 nA to 9 nA, 0.10 % to 0.11 % of the supply current (junction bench).
- The vertical PNP. Each p+ source in the well is the emitter of a PNP whose base is the well and whose collector is the substrate, and the MOS models leave it out. Scaled by emitter area from the kit's 0.68 um pnp_05v5 to the pair's 49 um2 of p+ on S, its collector current at ff_hot is 3.2 nA at 0.30 V of forward bias, 14.5 nA at 0.35 V and 69 nA at 0.40 V (`signoff sim sweeps/datasheet.toml pnp --corner ff_hot`). This is why the bias is held at 0.30 V and never above 0.40 V, also during start-up. A fast rise of S by about 0.3 V (a common-mode step of the inputs) takes the bias to at most 0.38 V at every corner (steps bench).
- Threshold values. The low-threshold pfet_01v8_lvt at L = 2 um is used for the pair, because the standard pfet_01v8 needs about 1 V of source-gate voltage at these currents and would put S above a 1.62 V supply. With FBB = 1 the tail's margin over its saturation voltage rises from 121 mV to 216 mV at ss_cold with VCM at VDD/2 + 50 mV (headroom bench), about the 95 mV threshold shift expected. Forward bias does not improve the noise. The pair's gm at tt falls from 18.2 uS to 17.8 uS, because the slope factor rises, and its gate capacitance rises from 250 fF to 294 fF.

Switching FBB while the amplifier runs has been simulated on the bulk blocks alone, where S dips by about 0.12 V when FBB goes from 1 to 0. Its effect on OUT has not been simulated.

![OUT of the amplify bench at tt with FBB = 1](amplify_out.png)

The step response above is OUT of the amplify bench at tt with FBB = 1 (schematic, `make plots`) for an input of 0, then +5 mV, then -5 mV.

## Driving the ADC

A SAR ADC that reconnects its discharged 5 pF sampling capacitor pulls OUT down by about 1.3 V. The second stage's load has a quasi-floating gate coupled to O1, so it sources that charge at once, and the sample is within 2 uV (input-referred) of a continuously tracking one after 100 us of acquisition at every corner (acquire bench). The acquisition time must therefore be at least 100 us. Note that with the ADC's gate open OUT carries a chopper sawtooth of about 300 mV peak to peak at OUT = VCM + 0.5 V, because the feedback chopper moves 2 Cfb (OUT - VCM) of charge on OUT at every phase change. Only a sample taken after the acquisition time is meaningful.

With the 5 pF load connected, OUT shows a peak-to-peak excursion of 31 mV at tt, 23 mV at ss_cold and 37 mV at ff_hot over ten chopping periods at a -5 mV input, including the glitches at the phase changes (amplify, `ripple_mv`). The OTA's own offset (about 1.6 mV sigma, model bench, `vos_sigma_uv`) returns as a triangular ripple of about 70 mV peak to peak per sigma at tt, 52 mV at ss_cold and 93 mV at ff_hot (model bench, `ripple_model_mv`). A ripple-reduction loop is planned for a later revision.

## Start-up and recovery

The reference starts from 0 V within 7.3 us of a 10 us supply ramp at every corner (startup bench). The input gates are biased through pseudo-resistors whose resistance changes by about 1600 times between tt and ss_cold (block_switch bench): a gate returns from 50 mV in about 0.6 s at tt but in about 14 minutes at ss_cold. Any charge left on the gates at power-up or after an overload therefore acts as an offset until it leaks away, and a step of the input common mode reaches the gates almost whole through Cin. The recorded recovery runs, and the largest common-mode step after which the amplifier recovers at once, are not done yet (`signoff/pending`). A gate reset is planned for a later revision.
