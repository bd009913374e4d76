# CCIA: capacitively coupled chopper instrumentation amplifier on SKY130

The CCIA amplifies the differential signal of a resistive bridge or a thermocouple by 100 (40 dB) and drives the SAR ADC of a low-power microcontroller with a single-ended output referred to VCM. The input is chopped at 20 kHz ahead of MIM input capacitors, so the sensor never sees a DC path into the chip. A folded-cascode OTA with a low-threshold PMOS input pair and a Miller second stage closes the loop through a feedback capacitor of 1/100 of the input capacitor. The pair sits in its own n-well, and the FBB pin selects whether that well follows the pair's common source or lies 0.3 V below it (forward body bias), which keeps the tail and the folded cascode in saturation at 1.62 V in the slow cold corner. The OTA's own offset, which chopping returns as a triangle at the clock frequency at OUT, is removed where it is made by a ripple-reduction loop (`rrl`): a capacitor senses OUT's slope into a transimpedance, a chopper on the clock phases demodulates it, and an integrator drives a degenerated pair that corrects the folding nodes ahead of the output chopper. After a start, and after a supply dip that its detector reads as low, the block `settle` ties the input gates and the second stage's load gate, which only pseudo-resistors hold, to their DC values and releases them in an order that stores neither the input nor OUT. Every block is transistors of the SKY130 kit, simulated in ngspice.

```
 INP, INN ──► chop_in ──► Cin ──► VGP, VGN ──► inpair ──► chop_out CH2 ──► fold ──► stage2 ──┬──► OUT
                                   ▲      ▲        │ S  ▲ WELL          CH4 at the mirror      │
                        pseudores ─┘      │        ▼    │                                      │
                          (VCM)           │    bulkgen ─► bulkmux ◄── FBB                      │
                                          └── Cfb ◄── chop_fb ◄── (OUT, VCM) ◄──────────────────┘
 betaref ──► bias of fold, stage2, bulkgen          PHI1, PHI2 ──► clkbuf ──► every chopper
 OUT ──► rrl: Cs, transimpedance, demodulator, integrator ──► correction current into the folding nodes
```

## Results

The table below is the spec table of the `signoff run signoff/ccia.toml` that `.ci/run` made on a clean clone of edd3c29 with an empty HOME on 2026-12-25, at the three sign-off corners (tt at 27 C and 1.8 V, ss_cold at -20 C and 1.62 V with high R and C, ff_hot at 85 C and 1.98 V with low R and C) and both FBB settings, copied as the run wrote it. In that run the drawn core (`chop_in`, `inpair` and `bulkmux`) was simulated from its extracted netlists (Magic, capacitance only), and the other eleven blocks, the ripple-reduction loop among them, from their schematics. signoff writes "on the schematic" beside every row because those blocks are not drawn. The noise figures are estimates from `.noise` on the static signal path. Every row was met, and eight of the nine planted faults were caught. The one that no row catches (CH4's phases swapped, harmless by symmetry) stands in `signoff/pending`, and the run ended SIGNOFF OPEN, so the state is not signed off. Also open in `signoff/pending`: the well's forward bias on a 10 ms supply ramp at ss_cold (0.419 V against 0.40 V, schematic), three misses of the crossing runs (`make crossings`), and the supply detector of `settle`, which reads the lowest supply as low in one of ten mismatch samples at ss_cold. The whole of `.ci/run` took 41 min 31 s on 8 cores with nothing else of the project running (spec 1066 s, faults 1312 s), over the 30-minute aim.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole amplifier, chopped gain at typical | at least 39.5, at most 40.5 | 39.992 | dB | tt fbb=0 | 39.992 | 39.992 | met on the schematic |
| closed-loop gain, chopping (extracted core) | at least 39.5, at most 40.5 | 39.984 | dB | ss_cold fbb=1 | 39.984 | 39.993 | met on the schematic |
| residual input offset after chopping, mismatch, no trim | at least -100, at most 100 | -27.637 | uV | tt fbb=1 sample 7 | -27.637 | -7.5849 | met on the schematic |
| input noise 100 Hz to 1 kHz (estimate from .noise) | at most 90 | 63.615 | nV/rtHz | ff_hot fbb=1 | 59.426 | 63.615 | met on the schematic |
| input noise at typical with forward bias (estimate) | at most 70 | 61.465 | nV/rtHz | tt fbb=1 | 61.465 | 61.465 | met on the schematic (stretch) |
| gain at 1 kHz relative to DC, chopping (extracted core) | at least -3 | -0.96083 | dB | ss_cold fbb=1 | -0.96083 | -0.27757 | met on the schematic |
| OTA loop phase margin, choppers static | at least 55 | 75.223 | deg | ff_hot fbb=0 | 75.223 | 80.024 | met on the schematic |
| reference start-up from 0 V to 90 % of settled current | at most 200 | 21.203 | us | ss_cold fbb=0 | 6.4522 | 21.203 | met on the schematic |
| supply current, chopping | at most 8 | 6.4362 | uA | tt fbb=0 | 6.4336 | 6.4362 | met on the schematic |
| input-pair bulk-junction current at 85 C with forward bias, share of supply current (extracted core) | at most 10 | 0.28708 | % | ss_cold fbb=1 temp=85 | 0.24627 | 0.28708 | met on the schematic |
| model minus transistors, closed-loop gain | at least -0.2, at most 0.2 | 0.015512 | dB | ss_cold fbb=1 | 0.0070893 | 0.015512 | met on the schematic |
| S - WELL with forward bias, chopping | at least 0.25, at most 0.35 | 0.31473 | V | ss_cold fbb=1 | 0.29026 | 0.31473 | met on the schematic |
| S - WELL without forward bias, chopping | at least -0.01, at most 0.01 | -2.2037e-07 | V | tt fbb=0 | -2.2037e-07 | -9.8817e-08 | met on the schematic |
| largest forward bias of the pair's well during start-up | at most 0.4 | 0.37622 | V | tt fbb=1 | 0.042034 | 0.37622 | met on the schematic |
| largest forward bias of the pair's well during common-mode steps of +0.3 V and -0.3 V, chopping | at most 0.4 | 0.37543 | V | ss_cold fbb=1 | 0.00094199 | 0.37543 | met on the schematic |
| phase margin of the bulk-bias loop through bulkmux and the well, choppers static | at least 55 | 57.383 | deg | ss_cold fbb=1 | 57.383 | 62.734 | met on the schematic |
| folding nodes over the sinks' saturation voltage, so the unchopped cascodes stay out | at least 100 | 122.8 | mV | ss_cold fbb=0 | 122.8 | 170.25 | met on the schematic |
| tail saturation voltage | at most 100 | 75.215 | mV | ff_hot fbb=0 | 50.272 | 75.215 | met on the schematic |
| tail over its saturation voltage | at least 50 | 119.76 | mV | ss_cold fbb=0 | 119.76 | 704.57 | met on the schematic |
| casn over its saturation voltage | at least 50 | 60.551 | mV | ff_hot fbb=1 | 60.551 | 302.44 | met on the schematic |
| mirror over its saturation voltage | at least 50 | 101.64 | mV | ss_cold fbb=0 | 101.64 | 137.82 | met on the schematic |
| casp over its saturation voltage | at least 50 | 72.888 | mV | ff_hot fbb=1 | 72.888 | 505.85 | met on the schematic |
| pair over its saturation voltage | at least 50 | 396.59 | mV | ff_hot fbb=1 | 396.59 | 426.49 | met on the schematic |
| stage2 over its saturation voltage | at least 50 | 815.84 | mV | ss_cold fbb=0 | 815.84 | 971.49 | met on the schematic |
| load over its saturation voltage | at least 50 | 709.73 | mV | ss_cold fbb=0 | 709.73 | 864.77 | met on the schematic |
| input-referred error of an ADC sample after 100 us of acquisition | at least -10, at most 10 | 8.0518 | uV | ss_cold fbb=1 | 1.3864 | 8.0518 | met on the schematic |
| closed-loop gain predicted by the Python model from block simulations | at least 39.5, at most 40.5 | 40 | dB | ff_hot fbb=1 | 40 | 40 | met on the schematic |
| model over transistors, chopper ripple of one mismatch sample | at least 0.8, at most 1.2 | 0.93242 |  | tt fbb=1 sample 5 | 0.93242 | 1.0095 | met on the schematic |
| the reference alone starts within 200 us of a 10 us supply ramp from 0 V | at most 200 | 8.5465 | us | ss_cold | 5.9926 | 8.5465 | met on the schematic |
| supply current after a 10 us ramp from 0 V and settling | at most 8 | 6.5605 | uA | tt dip=0 fbb=0 | 6.5575 | 6.5605 | met on the schematic |
| OUT peak to peak over ten periods after a 10 us ramp, 2 mV input present, no mismatch | at most 20 | 9.6717 | mV | ff_hot dip=0 fbb=0 | 4.0688 | 9.6717 | met on the schematic |
| largest S - WELL from a 10 us ramp to the end of settling | at most 0.4 | 0.36881 | V | tt dip=0 fbb=1 | 0.060582 | 0.36881 | met on the schematic |
| supply current after a dip to 1.3 V and settling | at most 8 | 6.5602 | uA | tt dip=1 fbb=0 | 6.5571 | 6.5602 | met on the schematic |
| OUT peak to peak over ten periods after a dip to 1.3 V, 2 mV input present, no mismatch | at most 20 | 9.733 | mV | ff_hot dip=1 fbb=0 | 4.0592 | 9.733 | met on the schematic |
| largest S - WELL through a dip to 1.3 V | at most 0.4 | 0.37111 | V | tt dip=1 fbb=1 | 0.00092375 | 0.37111 | met on the schematic |
| supply detector's rising trip, 1 V/ms | at most 1.6 | 1.5556 | V | ss_cold | 1.4267 | 1.5556 | met on the schematic |
| supply detector's falling trip, 1 V/ms | at least 1.33 | 1.3381 | V | ff_hot | 1.3381 | 1.4187 | met on the schematic |
| supply detector's hysteresis on slow ramps, so a supply that dwells at the trip does not chatter | at least 20 | 24.755 | mV | ss_cold | 24.755 | 33.403 | met on the schematic |
| gate ties released ahead of the input and feedback joins | at least 10 | 325.52 | us | ss_cold | 325.52 | 1705.5 | met on the schematic |
| OUT peak to peak outside 2 us after each clock edge, loop settled, mismatch | at most 2 | 1.063 | mV | tt fbb=1 sample 3 | 0.31145 | 1.063 | met on the schematic |
| OUT back within 0.1 mV of its ramp after a phase change, OUT at VCM - 0.5 V | at most 2 | 1.02 | us | ss_cold fbb=0 | 0.72 | 1.02 | met on the schematic |
| triangle under 2 mV for good within 2 ms of an ADC kick at 749.68 us, 0.1 us before a clock edge | at most 2749.68 | 800 | us | ff_hot fbb=0 | 750 | 800 | met on the schematic |
| OUT back within 1 % of its level after clocks stopped for 0.2 ms, from the restart | at most 500 | 324.7 | us | ss_cold fbb=0 | 274.7 | 324.7 | met on the schematic |
| triangle under 2 mV for good within 1 ms of the clocks' restart at 1.2 ms | at most 2200 | 1700 | us | ff_hot fbb=1 | 1500 | 1700 | met on the schematic |
| ripple-reduction loop released after the load gate | at least 0 | 0.01 | us | tt | 0.01 | 0.526 | met on the schematic |
| model over transistors, time constant of the ripple-reduction loop | at least 0.769, at most 1.3 | 0.84958 |  | ss_cold fbb=1 | 0.84958 | 1.1845 | met on the schematic |

The drawn cells pass `signoff run signoff/core.toml` (SIGNOFF PASS on 2026-12-25): no DRC error, an LVS match and one row on each cell at every corner. The datasheet's Layout section has their areas and pictures.

![OUT of the amplify bench at tt with FBB = 1, drawn core extracted](doc/amplify_out.png)

The plot is OUT of the amplify bench at tt with FBB = 1 (drawn core extracted, ripple-reduction loop in), made by `make plots`, for an input of 0, then +5 mV, then -5 mV. The datasheet is `doc/datasheet.md`.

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

With both clocks held low, OUT slews at 0.5 V/ms to 4.3 V/ms toward a rail, and it is back within 1 % of its level 0.27 ms to 0.32 ms after the clocks restart (clocks_stopped bench, after a stop of 0.2 ms). The top cell is `.subckt ccia VDD VSS INP INN VCM OUT PHI1 PHI2 FBB` in `spice/ccia.spice`, and each block is `spice/NAME.spice`.

## Running it

On a fresh machine, each of these installs the Python packages it needs (numpy, scipy, matplotlib, pytest from PyPI):

```
make layout     # the drawn cells chop_in, inpair and bulkmux, from their Magic scripts in layout/
make amplify    # whole amplifier chopping at tt, FBB = 0 and 1: gain, supply current, ripple; plot of OUT in build/amplify_out.png
make check      # the project's tests, then the layout and signoff run on every configuration in signoff/
make views      # pictures of the drawn cells in doc/
```

`make test` runs the project's own tests alone. `signoff/core.toml` judges the drawn cells (DRC, LVS, extraction and one row on each cell at every corner), and `signoff/ccia.toml` the whole amplifier with those cells simulated from their extracted netlists and every other block from its schematic.

Runs too long for CI are make targets whose results are committed: `make crossings` writes `doc/crossings.md` (the spec table of `signoff run sweeps/crossings.toml`, which judges the sign-off's shortest benches and their rows at the crossings of the specification's ranges, with the drawn core extracted), `make powerup-long` writes `doc/powerup-long.md` (the power-up on a 10 ms supply ramp at every corner), `make recovery` writes `doc/recovery.md` (recovery from a railed start and after common-mode steps), and `make plots` the datasheet's curves. The datasheet's other recorded runs (vertical PNP, common-mode step of the well, the offset and the loop's triangle at every corner, what the ADC's capacitor keeps of the spikes, input common mode, output swing, supply and common-mode rejection, threshold voltages) are benches of `sweeps/datasheet.toml`, run with `signoff sim sweeps/datasheet.toml BENCH`.

The project needs the sign-off tool `signoff`, with ngspice, Magic, netgen, KLayout (its Python module under `$PYTHON_EXE` for `make views`) and the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of figures not yet met and parts not yet built, which CI prints after every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `ccia` (`capbank` is typed by `tools/gen_capbank.py`) |
| `layout/` | one Magic script a drawn cell; the .mag files that they write stay out of git |
| `tools/` | the generators of `capbank` and of bulkloop's opened top (`benches/ccia_genopen.inc`), the plots and the recorded runs |
| `benches/` | ngspice testbenches, the scripts that two of them run (noise estimate, port current), and the model's command bench |
| `signoff/` | the sign-off configurations of the amplifier and of the drawn core, the locked limits and the pending list |
| `model/` | the Python model of gain, ripple, offset and noise, fed by the model bench's block simulations |
| `tests/` | pytest tests of the scripts and the model, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, pictures of the drawn cells and notes on design failures |
| `sweeps/` | configurations of the recorded runs outside CI |
