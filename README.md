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

The table below is the spec table of one `signoff run signoff/ccia.toml` on 2026-12-24 at the three sign-off corners (tt at 27 C and 1.8 V, ss_cold at -20 C and 1.62 V with high R and C, ff_hot at 85 C and 1.98 V with low R and C) and both FBB settings, copied as the run wrote it. The run took 19 minutes on 8 cores, with one other two-job run beside it. Every transistor figure is from the schematic, since no block is drawn yet. Rows labelled "(extracted core)" are the specification's names for rows that it judges on the extracted core, and they too are schematic figures here. The noise figures are estimates from `.noise` on the static signal path. That run ended SIGNOFF OPEN: every row was met, and the one planted fault that no row catches (CH4's phases swapped, harmless by symmetry) stands in `signoff/pending`. So the state is not signed off. Also open in `signoff/pending`: the drawn core, and the well's forward bias on a 10 ms supply ramp at ss_cold (0.419 V against 0.40 V, `make powerup-long`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole amplifier, chopped gain at typical | at least 39.5, at most 40.5 | 39.991 | dB | tt fbb=1 | 39.991 | 39.991 | met on the schematic |
| closed-loop gain, chopping (extracted core) | at least 39.5, at most 40.5 | 39.982 | dB | ss_cold fbb=1 | 39.982 | 39.993 | met on the schematic |
| residual input offset after chopping, mismatch, no trim | at least -100, at most 100 | -30.516 | uV | tt fbb=1 sample 1 | -30.516 | 0.96318 | met on the schematic |
| input noise 100 Hz to 1 kHz (estimate from .noise) | at most 90 | 62.246 | nV/rtHz | ff_hot fbb=1 | 58.077 | 62.246 | met on the schematic |
| input noise at typical with forward bias (estimate) | at most 70 | 60.082 | nV/rtHz | tt fbb=1 | 60.082 | 60.082 | met on the schematic (stretch) |
| gain at 1 kHz relative to DC, chopping (extracted core) | at least -3 | -0.96591 | dB | ss_cold fbb=1 | -0.96591 | -0.27877 | met on the schematic |
| OTA loop phase margin, choppers static | at least 55 | 99.414 | deg | ff_hot fbb=1 | 99.414 | 103.7 | met on the schematic |
| reference start-up from 0 V to 90 % of settled current | at most 200 | 19.09 | us | ss_cold fbb=0 | 7.83 | 19.09 | met on the schematic |
| supply current, chopping | at most 8 | 6.06 | uA | tt fbb=0 | 6.0575 | 6.06 | met on the schematic |
| input-pair bulk-junction current at 85 C with forward bias, share of supply current (extracted core) | at most 10 | 0.11515 | % | ss_cold fbb=1 temp=85 | 0.098189 | 0.11515 | met on the schematic |
| model minus transistors, closed-loop gain | at least -0.2, at most 0.2 | 0.017537 | dB | ss_cold fbb=1 | 0.0068892 | 0.017537 | met on the schematic |
| S - WELL with forward bias, chopping | at least 0.25, at most 0.35 | 0.31475 | V | ss_cold fbb=1 | 0.2908 | 0.31475 | met on the schematic |
| S - WELL without forward bias, chopping | at least -0.01, at most 0.01 | -2.0889e-07 | V | tt fbb=0 | -2.0889e-07 | -9.1351e-08 | met on the schematic |
| largest forward bias of the pair's well during start-up | at most 0.4 | 0.3753 | V | tt fbb=1 | 0.024127 | 0.3753 | met on the schematic |
| largest forward bias of the pair's well during common-mode steps of +0.3 V and -0.3 V, chopping | at most 0.4 | 0.37562 | V | ss_cold fbb=1 | 0.00083459 | 0.37562 | met on the schematic |
| phase margin of the bulk-bias loop through bulkmux and the well, choppers static | at least 55 | 74.269 | deg | ss_cold fbb=1 | 74.269 | 79.996 | met on the schematic |
| folding nodes over the sinks' saturation voltage, so the unchopped cascodes stay out | at least 100 | 121.72 | mV | ss_cold fbb=0 | 121.72 | 169.66 | met on the schematic |
| tail saturation voltage | at most 100 | 75.215 | mV | ff_hot fbb=0 | 50.272 | 75.215 | met on the schematic |
| tail over its saturation voltage | at least 50 | 119.76 | mV | ss_cold fbb=0 | 119.76 | 704.75 | met on the schematic |
| casn over its saturation voltage | at least 50 | 60.927 | mV | ff_hot fbb=1 | 60.927 | 303.25 | met on the schematic |
| mirror over its saturation voltage | at least 50 | 97.201 | mV | ss_cold fbb=0 | 97.201 | 135.04 | met on the schematic |
| casp over its saturation voltage | at least 50 | 75.904 | mV | ff_hot fbb=1 | 75.904 | 510.9 | met on the schematic |
| pair over its saturation voltage | at least 50 | 396.56 | mV | ff_hot fbb=1 | 396.56 | 426.5 | met on the schematic |
| stage2 over its saturation voltage | at least 50 | 815.84 | mV | ss_cold fbb=0 | 815.84 | 971.5 | met on the schematic |
| load over its saturation voltage | at least 50 | 709.72 | mV | ss_cold fbb=0 | 709.72 | 864.77 | met on the schematic |
| input-referred error of an ADC sample after 100 us of acquisition | at least -10, at most 10 | 1.8323 | uV | ss_cold fbb=1 | -1.3591 | 1.8323 | met on the schematic |
| closed-loop gain predicted by the Python model from block simulations | at least 39.5, at most 40.5 | 40 | dB | ff_hot fbb=0 | 40 | 40 | met on the schematic |
| model over transistors, chopper ripple of one mismatch sample | at least 0.8, at most 1.2 | 0.99354 |  | tt fbb=1 sample 5 | 0.99354 | 1.0048 | met on the schematic |
| the reference alone starts within 200 us of a 10 us supply ramp from 0 V | at most 200 | 8.5465 | us | ss_cold | 5.9926 | 8.5465 | met on the schematic |
| supply current after a 10 us ramp from 0 V and settling | at most 8 | 6.1843 | uA | tt dip=0 fbb=0 | 6.1817 | 6.1843 | met on the schematic |
| OUT peak to peak over ten periods after a 10 us ramp, 2 mV input present, no mismatch | at most 20 | 13.148 | mV | ss_cold dip=0 fbb=0 | 8.9568 | 13.148 | met on the schematic |
| largest S - WELL from a 10 us ramp to the end of settling | at most 0.4 | 0.3721 | V | tt dip=0 fbb=1 | 0.022001 | 0.3721 | met on the schematic |
| supply current after a dip to 1.3 V and settling | at most 8 | 6.1841 | uA | tt dip=1 fbb=0 | 6.1788 | 6.1841 | met on the schematic |
| OUT peak to peak over ten periods after a dip to 1.3 V, 2 mV input present, no mismatch | at most 20 | 13.143 | mV | ss_cold dip=1 fbb=0 | 8.8226 | 13.143 | met on the schematic |
| largest S - WELL through a dip to 1.3 V | at most 0.4 | 0.37644 | V | tt dip=1 fbb=1 | 0.00086055 | 0.37644 | met on the schematic |
| supply detector's rising trip, 1 V/ms | at most 1.6 | 1.5561 | V | ss_cold | 1.4268 | 1.5561 | met on the schematic |
| supply detector's falling trip, 1 V/ms | at least 1.33 | 1.3381 | V | ff_hot | 1.3381 | 1.4187 | met on the schematic |
| supply detector's hysteresis on slow ramps, so a supply that dwells at the trip does not chatter | at least 20 | 24.755 | mV | ss_cold | 24.755 | 33.364 | met on the schematic |
| gate ties released ahead of the input and feedback joins | at least 10 | 325.54 | us | ss_cold | 325.54 | 1705.2 | met on the schematic |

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
