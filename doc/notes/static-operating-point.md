# Static benches without an operating point once settle joined the top

Once `settle` was in the top, ngspice found no operating point, or a wrong one, in the static benches (noise, loopgain, headroom, bulkloop and the model's OTA decks). At ss_cold with FBB = 0 the headroom bench failed gmin stepping, source stepping and the transient fallback alike. At other corners the transient fallback returned settle's held state, with the timer at 0 V and the ties on. The noise bench then read up to 8.1e6 nV/rtHz at tt, and five of six loopgain runs printed no margin.

## Cause

There were two causes, found by removing parts of settle one at a time in copies of the headroom bench at ss_cold with FBB = 0:

- **The timer latch folds the search.** The detector and timer alone converged at once. Any of the switches added to them failed, because each of the three gmin-stepping methods passes through settle's held state. The bench fixture of 1 Mohm from the timer node T to VDD could not hold T against the reset device while the detector still read the supply as low, and the latch's positive feedback then left a fold in the search. The search had to flip the whole amplifier across that fold.
- **Junction gmin on nodes held only by a pseudo-resistor.** ngspice puts gmin (1e-12 S) across every junction. That is as much conductance as the pseudo-resistors have. The open transmission-gate ties had junctions to VDD and VSS on PG, VGP and VGN, so those junctions set the nodes' dc:
  - headroom, ss_cold, 1 kohm timer fixture: PG at 0.753 V against VBP at 0.548 V, VGP 40 mV off VCM;
  - amplify, ss_cold, FBB = 1: PG started 0.2 V above VBP, and the supply read 3.55 uA instead of 4.15 uA.

## Attempts

1. Timer fixture at 1 kohm: the search converged at every corner, but PG and VGP stayed at the gmin divider.
2. `.option gmin=1e-15`: PG still 0.59 V against 0.548 V at ss_cold.
3. 1e12 H fixtures from PG to VBP and from the free gate to VCM. The static benches then read the figures of the amplifier without settle. In the chopped benches, however, a 1e12 H inductor stopped the transient: "timestep too small" in steps and acquire at tt, ss_cold and ff_hot.

## Fix

- Design: the ties are single low-threshold pfets with their wells on the driving node, VCM for the gate ties and VBP for the load-gate tie. The only junction on the tied node then goes to the node that it is tied to. Every static bench finds PG at VBP and VGP at VCM to within 10 uV at every corner, and the chopped benches start with PG at VBP. No fixture is needed on those nodes.
- Benches: the timer fixture is 1 kohm (benches/settle_idle.inc). It holds T at VDD through the whole search, and carries no current at the solution, where the detector reads the supply as good.

With this, the headroom, loopgain, noise, bulkloop and model benches print their figures at every corner (`signoff sim`, schematic).

The same fold had made the three switched-hysteresis forms of the detector fail at ss_cold. With the 1 kohm fixture, a 200 um resistor in the drop, shorted once the supply is good, converges in the headroom bench at ss_cold. It gives 26 mV to 37 mV of hysteresis (block_settle, schematic).
