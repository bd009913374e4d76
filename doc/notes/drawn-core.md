# Drawing the core

`chop_in`, `inpair` and `bulkmux` are drawn by the Magic scripts in `layout/` and judged by `signoff run signoff/core.toml`. These are the failures met on the way, each seen in that run or in Magic's own DRC of the script's output.

## Latch-up spacing in inpair

The first `inpair` had its n-tap only in the ring around the two rows. Magic's DRC refused two points in the middle of the pair row (LU.3, p-diffusion more than 15 um from an n-tap), since the well is 36 um wide. An n-tap stripe on WELL now runs across the cell between the bus tracks and the cascode row, joined to the ring at both ends in li. Placed at first halfway between the lowest track and the cascodes, it came within 0.27 um of their diffusion (diff/tap.3, li.3, poly.5), so the cascode row moved 1.2 um down to make room.

## Via enclosure

Both `inpair`'s stubs and `chop_in`'s generated source and drain stripes met a via1 with no metal1 to spare in one direction (via.5a, 160 errors in `inpair`, 320 in `chop_in`). The generator's stripes are 0.23 um wide, narrower than a via1. Every via now has metal1 of its own that reaches at least 0.07 um past it along the stub.

## Clock coupling in chop_in

With the input tracks above and below the clock buses, INP alone lay next to P1, and the extraction gave 2.03 fF from INP to P1 against 1.46 fF from INN. A charge injected into one input only is an offset at the source. A VSS strip in metal2 between INP and the lowest clock bus shields it, as the substrate ring does for INN, and both read 1.457 fF.

## The chopper's on-resistance row

The block row was first written at exactly mid-rail, where the switch reads 2.2 kohm at ss_cold. The transmission gate's resistance peaks just above mid-rail (15.9 kohm at 0.91 V at ss_cold), where neither half conducts well, so that figure hid the worst point by a factor of seven. The row `chop_in_ron` now takes the largest value within 0.1 V of mid-rail.

## The bulkmux bench's level of S

The first `core_bulkmux` held S at VDD - 0.6 V. At ss_cold that put GEN at 0.72 V, where the eight passes to GEN have almost no overdrive, and S - WELL read 0.259 V. In the operating point of the block_bulk bench (inpair, bulkgen and bulkmux, schematic, FBB = 1) S sits at 1.315 V at ss_cold, 0.3 V higher, and at 1.225 V at tt and 1.116 V at ff_hot. The bench now holds S at VDD/2 + 0.3 V, within 0.21 V of those levels at every corner and on the low side at ss_cold. The limits were not changed.

## Junction areas in the extracted pair

Magic writes the twelve S diffusions of `inpair` as one device with all of their area and perimeter (48.72 um2, 342.96 um) and eleven with none. The models count more junction current for that description than for the drawn one. A check of the twelve devices alone at 27 C, 0.3 V forward, reads 0.71 nA against 0.09 nA, and the junction row reads 0.30 % at 85 C against 0.115 % on the schematic. The row is met either way. The same description holds the well up on a 10 ms supply ramp and hides the 0.419 V of the open item powerup-long-bias, so that item is judged with the drawn areas given one to a device (doc/notes/forward-bias-overshoot.md).
