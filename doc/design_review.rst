Design review
=============

The plan was reviewed against the specification before design work began, and a second reading of the plan added two cases (R1 and R2). Runs of the first cut from a real start and after steps added R3 to R13, the review of the revision that followed added DR12 to DR16, and runs of that revision added R14 and R15. A third round on the plan of the ripple-reduction loop, the transitions of the bias and power-down added DR17 to DR21, a review of the landed design with its drawn core added DR22 to DR29, a reading of the documents against the circuit added DR30, and a test of the loop-gain benches on ideal loops added DR31. An entry whose cover comes with a later revision says so. Each finding below was worked as a concrete failing case. The cover column names the bench, row or test that now shows it, and a cover that is not built yet is said to be pending and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - Phase margin read in the 40 dB loop, where the crossover at about 2.8 kHz gives about 90 degrees whatever the second stage does, so a compensation fault could not fail the row.
     - high
     - ``pm_deg`` is the OTA's margin in unity feedback with the choppers static, the ADC load and the Cin, Cfb and Cp loading, read by double injection with no inductor in the loop. The bench prints no margin unless exactly one 0 dB crossing lies between 60 kHz and 600 kHz. The 40 dB loop's margin is printed beside it and judged by nothing.
     - loopgain bench, row ``phase_margin``, and the planted fault with the Miller capacitor's bottom plates on VSS, which reads -30.5 to -17.9 degrees (sign-off run). In copies with the drawn core extracted, a quarter of Cc alone reads 27 degrees at ss_cold and crosses 0 dB above the band at tt and ff_hot, and a shorted nulling resistor alone reads 32 to 42 degrees.
   * - DR2
     - The junction figure was the current into WELL, which is negative when the junction is forward biased, so a lone maximum was met only by a negative figure.
     - high
     - The figure is the forward current out of the WELL port of the input pair's instance, summed from the terminal currents of the devices on that port, over the supply current.
     - junction bench with ``benches/port_current.py`` and its tests (currents in both directions), row ``junction``.
   * - DR3
     - A reference that never starts passed the start-up row, because displacement current crosses 90 % of a leakage-level "settled" current within nanoseconds.
     - high
     - ``start_us`` is printed only when the reference current after 250 us is above 0.09 uA, half of the lowest design current at any corner, and is taken at the last crossing of 90 %. The supply ramp is 10 us.
     - startup bench, row ``startup``; block_reference bench (the reference alone), row ``reference_start``, and the planted fault with the start-up device's drain unconnected, which leaves the reference alone unstarted at ss_cold and starting after 163 us at tt by leakage (see R15). The 1 us and 10 ms ramps are recorded by ``make crossings`` and ``make powerup-long``. On the 10 ms ramp with FBB = 1 the well reaches 0.419 V of forward bias at ss_cold, which stays open in ``signoff/pending`` (powerup-long-bias).
   * - DR4
     - Nothing showed that FBB = 1 forward biases the well, so a dead FBB pin passed every row.
     - high
     - amplify, junction and startup print S - WELL. Rows of this project hold it at 0.25 V to 0.35 V with FBB = 1, within 10 mV with FBB = 0, and at most 0.40 V during start-up. The junction figure is refused when S - WELL is under 0.2 V.
     - rows ``bias_forward``, ``bias_zero``, ``bias_startup``, and the planted fault with the bulkmux select inverted (the two pass rows' sources exchanged in the schematic and in the drawn cell), which fails ``bias_forward``.
   * - DR5
     - A gm1 of 15 uS at 0.5 uA a side is beyond the kit's slope factor, so noise and bandwidth were optimistic.
     - high
     - The pair runs 1 uA a side in 4 fingers of 14/2 um (gm1 18 uS, gm/Id 17.9 /V at tt), Cc is set from that gm1 and Cin (7.6 pF) after the pair's Cgg (0.25 pF).
     - headroom bench prints ``gm_pair_us``, ``gm_id_pair`` and ``cgg_pair_ff`` at every corner, noise bench.
   * - DR6
     - Sinks in triode turn the unchopped cascodes' threshold mismatch and 1/f noise into current, and folding every source moved that noise to 20 kHz.
     - high
     - The folding nodes are held by the cascode bias at I*RF and the sinks keep at least 100 mV over their saturation voltage. The noise estimate keeps sources after CH2 and CH4 at baseband, split from ngspice's per-device output. The sinks are stacks of 1.6/20 fingers for four times the unit's area.
     - row ``headroom_sinks``, noise bench with its split, offset bench with ten samples.
   * - DR7
     - The drawn core was never checked for DRC, LVS or extraction.
     - high
     - ``chop_in``, ``inpair`` and ``bulkmux`` are drawn by the Magic scripts in ``layout/``, built by ``make layout`` ahead of the sign-off, and ``signoff/core.toml`` of kind analog runs DRC (KLayout and Magic), extraction and LVS on each and one row on each cell alone at every corner. ``signoff/ccia.toml`` simulates the whole amplifier on their extracted netlists.
     - ``signoff/core.toml``: rows ``chop_in_ron``, ``inpair_gm``, ``bulkmux_forward`` and ``bulkmux_zero``, and the planted layout fault ``well_tap_to_s`` (a via from the S track to the pair's n-tap ring), which fails LVS of ``inpair`` with S and WELL shorted.
   * - DR8
     - The two-unit Cfb fault could not move the model's agreement with the transistors.
     - medium
     - The model bench prints its own predicted gain, held by a row of this project at 39.5 dB to 40.5 dB, beside its difference from the transistors.
     - model bench, rows ``model_gain`` and ``gain_model``, and the fault with Cfb of two units, entered once for each row.
   * - DR9
     - VCM at the top of its range took the tail's headroom at ss_cold.
     - medium
     - Tail saturation voltage at most 100 mV (eight 6/1.5 fingers at 2 uA). The headroom bench solves its operating point with VCM at VDD/2 + 50 mV.
     - rows ``tail_vdsat`` and ``headroom_tail``, and the recorded crossing runs (``make crossings``) with VCM at VDD/2 ± 50 mV at ss_cold and ff_hot, both settings.
   * - DR10
     - Chopped runs started from a railed OUT stored about 9 mV of error on the gates for the pseudo-resistors' 0.2 s.
     - medium
     - Every chopped bench starts balanced (see R1).
     - amplify, bandwidth, offset and junction benches, and the recorded recovery runs (``make recovery``, doc/recovery.md): time constants of 0.25 s at tt, 6 min at ss_cold and 1 ms at ff_hot.
   * - DR11
     - A step of the input common mode reaches the gates through Cin, and the pseudo-resistors take seconds to bring them back.
     - medium
     - The pin table claims a steady common mode only. The largest step after which the amplifier recovers at once goes into the datasheet.
     - the recorded common-mode step runs (``make recovery``, doc/recovery.md): every row holds after a step of up to +123 mV or -392 mV, confirmed by chopped runs. The datasheet gives the limit.
   * - R1
     - A 1e12 H start fixture from OUT to the inverting gate nulls the OTA's offset for the whole run, so the offset row passes even with dead choppers.
     - high
     - The chopped benches use no inductor. They hold OUT at VCM and O1 near its balance only while the operating point is solved (``.ic`` without ``uic``), and the gates start at VCM through the pseudo-resistors. Inductor fixtures remain only in the static benches (noise, headroom, and the 40 dB part of loopgain).
     - offset bench, and the planted fault with the clock buffer's inputs on the supplies, which stops every chopper and fails the offset row.
   * - R2
     - An always-tracking ADC load hides the sampling kick of a SAR ADC that reconnects a discharged 5 pF, which the class-A second stage corrected only over hundreds of microseconds (393 uV at the input after 100 us at tt).
     - medium
     - The second stage's load has a quasi-floating gate coupled to O1, so it sources the kick's charge at once. The datasheet gives 100 us as the acquisition time.
     - acquire bench, a kit sampling gate against an identical amplifier with its gate closed throughout, and row ``acquire_error`` (within 10 uV at the input after 100 us).
   * - DR12
     - Gate ties released after the input join store the input again: a 5 mV input released in phase 1 leaves 4.8 mV on the gates.
     - high
     - ``settle`` releases the gate ties first, at the low threshold of its timer, while chop_in's four paths still all conduct and FP still equals FN. The joins open 250 us to 1.3 ms later, at a middle threshold.
     - rows ``settle_order`` (block_settle) and ``powerup_ripple``, and the planted fault with the first inverters of the ties and of HOLD exchanged, which releases the gates last and reads 212 mV of ripple at tt.
   * - DR13
     - Cfb keeps OUT's open-loop value when the gates are tied with the loop open.
     - high
     - While ``settle`` holds, a series switch opens OUT from chop_fb and FP is joined to FN, so both plates sit at VCM through chop_fb and never at OUT.
     - rows ``powerup_ripple`` and ``dip_ripple`` at every corner and setting.
   * - DR14
     - A timer from the reference's start ends before a slow supply ramp does, and a dip to 1.3 V never stops the reference.
     - high
     - A supply detector resets the timer. Its trip is two low-threshold Vgs plus I*R at the reference's PTAT current, which cancel in temperature: 1.43 V to 1.56 V on a rising and 1.34 V to 1.42 V on a falling supply at 1 V/ms over the three corners (block_settle). A 200 um resistor in the drop, shorted once the supply is good, gives 25 mV to 33 mV of hysteresis on slow ramps. The comparator sets the stack's current against half of the source's, since at three quarters one mismatch sample in ten at tt read the full supply as low (doc/notes/detector-mismatch.md). The timer releases the gates 3.0 ms to 4.3 ms after the trip, after the rest of a 10 ms ramp at every corner. Three earlier forms of the hysteresis had left the static benches without an operating point, which was the bench's timer fixture and not the hysteresis (R14).
     - rows ``settle_trip_up``, ``settle_trip_down``, ``settle_hysteresis`` (at least 20 mV), ``offset`` (twenty mismatch samples at tt, which first showed the detector's mismatch), ``powerup_supply``, ``dip_supply``, ``dip_ripple``, and the recorded 10 ms ramp runs (``make powerup-long``).
   * - DR15
     - A pull-up of ``bulkgen`` sourced from S cannot be driven by the error amplifier and robs the tail.
     - high
     - The pull-up is a low-threshold pfet sourced from S in a well of its own, so its current follows S, and its gate is driven by a pfet copy of the error amplifier's feedback branch against two reference sink units, which swings to either rail. The Miller capacitor sits across the pull-up alone, with 0.6 pF from S to its gate, so a lift of GEN turns the pull-up further on. A narrow pfet on the reference's bottom node pulls the gate down without reference current, which keeps GEN at S (block_bulk, ``bias_off_v`` within 36 uV). The pull-up's 0.19 uA from S is returned by a ninth tail finger.
     - steps bench (+0.3 V and -0.3 V common-mode steps, 10 us edges): S - WELL peaks at 0.312 V, 0.376 V and 0.298 V at tt, ss_cold and ff_hot against 0.473 V, 0.483 V and 0.420 V before, row ``bias_steps``; bulkloop bench, 57.4 to 62.7 degrees with the drawn core extracted (sign-off run), row ``bulk_margin``.
   * - DR16
     - ``inpair`` had no VSS port for the substrate ring, so LVS pin matching would fail and the well-tap fault had no net to strap to.
     - medium
     - ``inpair`` and its instance have a VSS port, the net of the p-tap ring around the pair's well in the drawn cell, and all 14 devices are drawn (eight pair fingers ABBA BAAB, four cascodes, two end dummies).
     - LVS of ``inpair`` in ``signoff/core.toml``, and the fault ``well_tap_to_s``, which strapped the well tap to S and failed it.
   * - R3
     - A 10 us power-up from 0 V left the second stage's load gate 0.12 V below VBP, so the supply current was 14.1 uA at tt for about 0.3 s (powerup bench on the first cut).
     - high
     - ``settle`` ties PG to VBP until the closed loop has put O1 back at its operating point, the last of its three releases.
     - row ``powerup_supply``: 6.18 uA at tt after settling, and ``dip_supply``.
   * - R4
     - A differential input present at power-up leaves a differential charge on VGP and VGN that acts as an OTA offset, a triangle of up to 142 mV peak to peak at OUT.
     - high
     - ``settle`` ties both gates to VCM while chop_in's four paths hold CP and CN at the inputs' mean, and releases in the order of DR12.
     - rows ``powerup_ripple`` and ``dip_ripple`` (at most 20 mV with 2 mV of input, every corner).
   * - R5
     - A 0.3 V common-mode step or the first clock edge after a slow ramp took S - WELL to 0.42 V to 0.48 V, because the boot capacitor's lift of GEN turned bulkgen's pull-up off.
     - high
     - See DR15.
     - rows ``bias_steps``, ``bias_startup``, ``powerup_bias`` and ``dip_bias`` on the 10 us ramp. On a 10 ms ramp at ss_cold the well still reaches 0.419 V (schematic, and the extracted core with the pair's diffusions given one to a device), pending after three recorded attempts (doc/notes/forward-bias-overshoot.md).
   * - R6
     - The stability of bulkgen's loop, closed through bulkmux and the pair's well, was not shown.
     - medium
     - bulkloop bench by double injection at GEN, with the choppers static.
     - row ``bulk_margin`` (at least 55 degrees with FBB = 1, every corner).
   * - R7
     - acquire and bandwidth applied their inputs from t = 0 while OUT was held at VCM, so the gates stored 4.75 mV and 3.8 mV.
     - medium
     - Both benches hold the inputs at the common mode while the operating point is solved and step at 20 us. The note on the ADC kick now describes OUT after a balanced start.
     - rows ``acquire_error`` and ``bandwidth``.
   * - R8
     - The bandwidth bench judged one point at 1 kHz.
     - low
     - It also prints the -3 dB frequency of a one-pole fit through the 1 kHz point (``f3db_hz``).
     - bandwidth bench, figure only.
   * - R9
     - The model's source loading had no physical basis, and the model was compared with the transistors only on gain, which is nearly the capacitor count.
     - medium
     - The loading term is gone. The model bench predicts each mismatch sample's chopper ripple from that sample's OTA and compares it with a chopped run of the same sample.
     - row ``model_ripple`` (ratio 0.8 to 1.2, ten samples at tt).
   * - R10
     - The README's ripple figure held only without mismatch.
     - medium
     - The offset bench prints each sample's ripple. The datasheet gives the spread and how a SAR ADC must sample.
     - offset bench (``ripple_mv``), recorded at ss_cold and ff_hot in ``sweeps/datasheet.toml``.
   * - R11
     - An input common mode from 0 V to VDD and an output range of 0.2 V to VDD - 0.2 V were claimed without a run.
     - medium
     - Recorded runs of the steady input common mode at five values from 0 V to VDD, and of OUT at 0.2 V and VDD - 0.2 V at ss_cold.
     - ``input_cm`` and ``swing`` in ``sweeps/datasheet.toml``.
   * - R12
     - PSRR and CMRR were not published.
     - low
     - Chopped runs with a sine on the supply and a common-mode sine on both inputs at 100 Hz and 1 kHz. The datasheet calls the PSRR at 1 kHz weak.
     - ``rejection`` in ``sweeps/datasheet.toml``.
   * - R13
     - A slip with CH4's phases swapped was not planted.
     - low
     - Planted. CH4 and CH2 are both make-before-break, and the mirror's mismatch is chopped whichever phase CH4 takes, so the offset row stays met (-29.3 uV to +0.6 uV at tt against -34.5 uV to +2.8 uV without the slip). The slip is harmless and no row can catch it.
     - fault ``ch4_phases_swapped``, listed as a miss in ``signoff/pending``.
   * - R14
     - With ``settle`` in the top the static benches found no operating point, or the held state, at some corners. Noise read up to 8.1e6 nV/rtHz at tt, and five of six loopgain runs printed no margin. The open ties' transmission gates also put junctions to VDD and VSS on PG and the gates. Under ngspice's junction gmin those junctions set PG 0.2 V above VBP at ss_cold, and the chopped runs began with 3.55 uA of supply instead of 4.15 uA.
     - high
     - The ties are single low-threshold pfets with their wells on VCM and on VBP, so the only junction on the tied node goes to its own target. The static benches' fixture on the timer node is 1 kohm (``benches/settle_idle.inc``), so the search never crosses the latch's fold. Note: doc/notes/static-operating-point.md.
     - rows ``noise``, ``phase_margin``, the nine headroom rows, ``model_gain``, ``gain_model``, ``model_ripple`` and ``bulk_margin``, met at every corner.
   * - R15
     - Once the ties were pfets, the reference started without its start-up device, because the load-gate tie couples VBP into the second stage's 4 pF while the supply rises. This happened on 1 us to 10 ms ramps, so the start-up fault no longer failed the row ``startup``.
     - medium
     - The coupling is kept, since it only helps the start. The start-up device is judged on the reference alone.
     - block_reference bench, row ``reference_start``, and the planted fault ``startup_open`` aimed at it.
   * - DR17
     - EN low never re-arms ``settle``: its latch holds T at VDD, and with VBP at VDD the detector reads the supply as good, so a wake-up starts with PG 0.29 V above VBP and O1 at 0.345 V.
     - high
     - EN low pulls T to VSS beside the detector's reset and resets the ripple-reduction loop. The loop's reset input (ZERO, from ``settle``) is in place, and EN is not built yet.
     - pending, with the EN pin in the revision that adds power-down: the wake-up bench after a long power-down, PG and O1 printed, at every corner.
   * - DR18
     - A wake-up within 5 ms cannot be met while settle's timer runs its full course on every start (3.5 ms to 7.5 ms) and the loop then needs several time constants.
     - high
     - The loop's time constant is 216 us at tt and 457 us at ss_cold without mismatch (model bench, transistors), and a large triangle is removed at the integrator's slew rate, 1.4 ms to 1.7 ms for 50 mV to 60 mV at tt (offset bench). The faster timer on a wake-up comes with EN.
     - pending, with EN: the wake-up rows at every corner.
   * - DR19
     - The power-down current is broken by the clock lines (22 nA at tt) and by pfets of L = 0.15 um off across the supply (104 nA at ff_hot).
     - medium
     - Clocks gated by EN in ``clkbuf`` and L of at least 0.25 um for every pfet off across the supply in power-down. The loop's own pfets across the supply are 0.25 um or longer.
     - pending, with EN: the power-down supply rows at tt and ff_hot.
   * - DR20
     - The new runs of the loop, the transitions and power-down would take CI past 30 minutes.
     - medium
     - The triangle row reads the offset bench's ten samples at tt, lengthened from 2 ms to 3.5 ms, and the other corners are a recorded run (``signoff sim sweeps/datasheet.toml offset``). The loop's new benches (kick, clocks_stopped) run one amplifier for 3 ms to 3.5 ms.
     - the CI time of the clean-clone run of 2026-12-25: 41 min 31 s on 8 cores (spec 1066 s, faults 1312 s), over the 30-minute aim. An earlier clean-clone run of the same day, with the same benches, took 29 min 57 s.
   * - DR21
     - The part of an ADC kick that lands after the next clock edge is demodulated with the wrong sign and moves the correction, 13 mV of triangle for a kick 0.1 us before an edge.
     - medium
     - A 1 Mohm res_high_po in series with the 3.9 pF sense capacitor low-passes the sense path by 3.9 us, and the datasheet asks for sampling in the middle of a phase.
     - kick bench, row ``kick_recovery``: after a kick 0.1 us before an edge the triangle is under 2 mV for good by the end of the kick's period, 50 us after it, at every corner.
   * - DR22
     - Raising FBB while chopping takes S - WELL to 0.431 V at tt and 0.459 V at ss_cold.
     - high
     - The soft switch-over of the well, with WELL held on S until settle releases.
     - pending, in the revision that adds the transitions: FBB edges in both directions, a row at every corner.
   * - DR23
     - A dip to 1.45 V for 100 us at ss_cold takes S - WELL to 0.419 V and restarts settle; the 10 ms ramp reads 0.419 V.
     - high
     - As DR22.
     - pending, with the transitions: the worst dip floor in CI and the sweep of floors and durations recorded. The 10 ms ramp stands in ``signoff/pending`` (powerup-long-bias).
   * - DR24
     - The datasheet's sampling advice did not hold: a sample taken across a phase change keeps 8 mV to 9 mV of the spike, a sample at a fixed point of the period keeps a part-dependent share of a triangle of up to 170 mV, and the 100 us acquisition time was not the bench's figure.
     - high
     - The ripple-reduction loop (cell ``rrl``) removes the triangle, and "Driving the ADC" is written from runs at every corner: the spikes' height and return, what the ADC's capacitor keeps of them, the keep-out, the acquisition time and where to sample.
     - rows ``triangle``, ``spike_return``, ``kick_recovery`` and ``acquire_error``; the recorded ``amplify_adc`` and ``offset`` runs of ``sweeps/datasheet.toml``.
   * - DR25
     - Magic gives one dummy of ``inpair`` the whole S diffusion, 1.83 times the drawn area, and the documents described it wrongly.
     - medium
     - The dummies tied wholly to WELL and one note that states the artefact as it is.
     - pending, in the revision that draws the front end. The datasheet's Layout section states the artefact as it is.
   * - DR26
     - The gate tracks of ``inpair`` are not alike (16.5 fF against 15.4 fF), which leaves 32 uV on the gates after an FBB edge.
     - medium
     - Both gate tracks between identical neighbours.
     - pending, in the revision that draws the front end: a row on the extracted ``inpair`` for the difference of the gates' capacitances.
   * - DR27
     - doc/crossings.md and doc/recovery.md predated ``settle``, the new ``bulkgen``, the drawn core and the loop, and recovery's chopped run read 38.45 dB after a +290 mV step at ss_cold with FBB = 0, inside the +321 mV that the datasheet claimed.
     - medium
     - Both records are rerun on the present design by ``make crossings`` and ``make recovery``. ``sweeps/crossings.toml`` carries the crossing corners and the blocks' rows, so ``signoff run`` judges them, and ``make recovery`` takes the step limit from the chopped runs.
     - doc/crossings.md, regenerated with the loop in on 2026-12-25, with its misses in doc/notes/crossing-misses.md and ``signoff/pending``. doc/recovery.md: see ``signoff/pending`` (recovery-record) while its rerun with the loop in is not recorded.
   * - DR28
     - The comment on the sinks in ``fold.spice`` said that their 1/f noise led. It is thermal, 46 nV/rtHz at 20 kHz and 45 nV/rtHz at 100 kHz input-referred.
     - medium
     - Comment corrected. The current budget for noise efficiency is a later revision.
     - noise bench's split at tt: sinks 45.1 nV/rtHz, pair 37.6 nV/rtHz at 100 Hz before the loop, and 43.9, 36.0 and 11.9 nV/rtHz for the loop (FBB = 0) with it.
   * - DR29
     - ``make amplify`` failed on a fresh clone because it did not build the layout.
     - low
     - The target depends on ``layout`` too.
     - ``make -n amplify`` in a fresh clone lists the three Magic builds first.
   * - DR30
     - The documents allowed any dead time over 200 ns, promised a restart after every supply dip, and put a held sample inside the offset row.
     - medium
     - Pin tables give 200 ns; start-up and offset text say what runs showed.
     - none: words only.
   * - DR31
     - The double injection's current term had its sign reversed, so every phase margin read 15 to 30 degrees high.
     - high
     - Ti = i(vinj)/(1 - i(vinj)), in one file that both loop-gain benches include.
     - ``tests/test_double_injection.py``: ideal loops of known margin.
