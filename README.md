# CCIA: capacitively coupled chopper instrumentation amplifier on SKY130

The CCIA amplifies the differential signal of a resistive bridge or a thermocouple by 100 (40 dB) and drives the SAR ADC of a low-power microcontroller with a single-ended output referred to VCM. The input is chopped at 20 kHz ahead of MIM input capacitors, so the sensor never sees a DC path into the chip. A folded-cascode OTA with a low-threshold PMOS input pair and a Miller second stage closes the loop through a feedback capacitor of 1/100 of the input capacitor. The pair sits in its own n-well, and the FBB pin selects whether that well follows the pair's common source or lies 0.3 V below it (forward body bias), which keeps the tail and the folded cascode in saturation at 1.62 V in the slow cold corner. After every start and every supply dip, the block `settle` ties the input gates and the second stage's load gate, which only pseudo-resistors hold, to their DC values and releases them in an order that stores neither the input nor OUT. Every block is transistors of the SKY130 kit, simulated in ngspice.

```
 INP, INN ──► chop_in ──► Cin ──► VGP, VGN ──► inpair ──► chop_out CH2 ──► fold ──► stage2 ──┬──► OUT
                                   ▲      ▲        │ S  ▲ WELL          CH4 at the mirror      │
                        pseudores ─┘      │        ▼    │                                      │
                          (VCM)           │    bulkgen ─► bulkmux ◄── FBB                      │
                                          └── Cfb ◄── chop_fb ◄── (OUT, VCM) ◄──────────────────┘
 betaref ──► bias of fold, stage2, bulkgen          PHI1, PHI2 ──► clkbuf ──► every chopper
```

## Results

All figures below come from one `signoff run signoff/ccia.toml` on 2026-12-24 at the three sign-off corners (tt at 27 C and 1.8 V, ss_cold at -20 C and 1.62 V with high R and C, ff_hot at 85 C and 1.98 V with low R and C) and both FBB settings. The transistor figures are from the schematic, since no block is drawn yet, and the two model rows are from the Python model fed by block simulations of that schematic. The noise of a clocked circuit has no exact simulation in ngspice, so the noise figures are estimates from `.noise` on the static signal path with the chopped sources folded.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain, chopping | 39.5 dB to 40.5 dB | 39.980 dB | ss_cold, FBB = 1 | met |
| residual input offset, ten mismatch samples at tt | ±100 uV | -34.5 uV | tt, FBB = 1, sample 4 | met (all 20 samples from -34.5 uV to +2.8 uV) |
| input noise, 100 Hz to 1 kHz (estimate) | at most 90 nV/rtHz | 63.7 nV/rtHz | ff_hot, FBB = 1 | met |
| input noise at tt with forward bias (estimate, stretch) | at most 70 nV/rtHz | 61.4 nV/rtHz | tt, FBB = 1 | met |
| gain at 1 kHz relative to DC | at least -3 dB | -1.01 dB | ss_cold, FBB = 1 | met |
| OTA phase margin, choppers static | at least 55 degrees | 100.1 degrees | ff_hot, FBB = 1 | met |
| reference start-up from 0 V | at most 200 us | 7.3 us | ss_cold | met |
| supply current | at most 8 uA | 5.67 uA | tt | met |
| junction current at 85 C with forward bias | at most 10 % of supply | 0.113 % | ss_cold devices at 85 C | met |
| model against transistors, gain | ±0.2 dB | 0.006 dB | ss_cold, FBB = 1 | met (model) |
| gain predicted by the model | 39.5 dB to 40.5 dB | 39.985 dB | ss_cold, FBB = 0 | met (model) |
| S - WELL with FBB = 1 | 0.25 V to 0.35 V | 0.291 V to 0.308 V | ff_hot, ss_cold | met |
| S - WELL with FBB = 0 | ±10 mV | 0.4 uV | tt | met |
| largest forward bias during start-up | at most 0.40 V | 0.322 V | ss_cold, FBB = 1 | met |
| error of an ADC sample after 100 us of acquisition | ±10 uV at the input | 2.0 uV | ss_cold, FBB = 0 | met |

The model's predicted gain, the last four rows and the headroom rows (every stacked device at least 50 mV over its saturation voltage, the sinks at least 100 mV, the tail's saturation voltage at most 100 mV) are the project's own. The peak-to-peak excursion of OUT over ten chopping periods at a -5 mV input, with the glitches at the phase changes included, is 31 mV at tt, 23 mV at ss_cold and 37 mV at ff_hot (amplify, `ripple_mv`). The sign-off run ends SIGNOFF PASS, judged on the schematic. The specification also asks for the drawn and extracted core, which is not built yet, and `signoff/pending` lists it with the other parts still to come.

![OUT of the amplify bench at tt with FBB = 1, schematic](doc/amplify_out.png)

The plot is OUT of the amplify bench at tt with FBB = 1 (schematic), made by `make plots`, for an input of 0, then +5 mV, then -5 mV. The datasheet is `doc/datasheet.md`.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | 0 V to VDD, common mode steady | differential input from the sensor |
| VCM | input | VDD/2 ± 50 mV | OTA input bias and output reference |
| OUT | output | 0.2 V to VDD - 0.2 V | VCM + 100 (INP - INN), into the ADC |
| PHI1, PHI2 | input | 0 V / VDD | non-overlapping 20 kHz chopping clocks |
| FBB | input | 0 V / VDD | 0 selects zero body bias, 1 selects 0.3 V forward bias |

The top cell is `.subckt ccia VDD VSS INP INN VCM OUT PHI1 PHI2 FBB` in `spice/ccia.spice`, and each block is `spice/NAME.spice`.

## Running it

On a fresh machine, each of these installs the Python packages it needs (numpy, scipy, matplotlib, pytest from PyPI):

```
make amplify    # whole amplifier chopping at tt, FBB = 0 and 1: gain, supply current, ripple; plot of OUT in build/amplify_out.png
make check      # the project's tests, then signoff run on every configuration in signoff/
```

Runs too long for CI are make targets whose results are committed: `make crossings` writes `doc/crossings.md` (each block's shortest bench at the crossings of the specification's ranges), `make powerup-long` writes `doc/powerup-long.md` (the power-up on a 10 ms supply ramp at every corner), `make recovery` writes `doc/recovery.md` (recovery from a railed start and after common-mode steps), and `make plots` the datasheet's curves. The datasheet's other recorded runs (vertical PNP, common-mode step of the well, offset ripple at every corner, input common mode, output swing, supply and common-mode rejection) are benches of `sweeps/datasheet.toml`, run with `signoff sim sweeps/datasheet.toml BENCH`.

The project needs the sign-off tool `signoff`, with ngspice and the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of figures not yet met and parts not yet built, which CI prints after every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `ccia` (`capbank` is typed by `tools/gen_capbank.py`) |
| `tools/` | the generators of `capbank` and of bulkloop's opened top (`benches/ccia_genopen.inc`), the plots and the recorded runs |
| `benches/` | ngspice testbenches, the scripts that two of them run (noise estimate, port current), and the model's command bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `model/` | the Python model of gain, ripple, offset and noise, fed by the model bench's block simulations |
| `tests/` | pytest tests of the scripts and the model, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table and notes on design failures |
| `sweeps/` | configurations of the recorded runs outside CI |
