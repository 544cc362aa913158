Design review
=============

The plan was reviewed twice before the circuits were drawn, by reviewers who had only the
specification and the plan. They worked cases by hand and with behavioural loop runs; nothing was
simulated on transistors. Each fault they could show is listed below with the fix that went into the
plan or the circuit, and the bench or test that now covers it. No limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pair's tank current is at most half its tail. A 0.7 mA tail at a 0.27 V swing gives at most
       0.45 mA of the 0.58 mA that Q = 50 needs, so the tank works at Q 20 to 41 while an AC trim reads 50.
     - serious
     - Comparator unit halved to 50 mV (swing 0.1 V at -6 dBFS). The pair is degenerated, with a 1.2 mA
       nominal tail. Q is read from a ring-down at working amplitude.
     - trim bench ring-down (q_trimmed), dacac bench (pair_gdrop_pct), size bench
   * - 2
     - The DAC peak follows the bench sine while the sampling instant follows the clock path, which moves
       +70 ps and -40 ps between corners against a 30 ps budget. The loop loses 5 dB at 54 ps.
     - serious
     - CMOS clock pin into one StrongARM driver with a 4-bit capacitive delay (p_trim), searched at every
       corner to within 15 ps.
     - trim and modulator benches print align_ps; chain bench prints the p_trim span and step
   * - 3
     - The Q trim reaches past zero net conductance, where an AC sweep still shows a normal-looking
       resonance of \|Q\| = 59, so "nearest 50" has two answers and one of them oscillates.
     - serious
     - The search climbs from code 0, refuses any code with negative Re Z(f0), and the chosen code is
       confirmed by a decaying ring-down.
     - trim bench (no_oscillation); tests/test_trim.py refuses a synthetic negative-resistance resonance
   * - 4
     - Sine-driven square-law sources give (1 + cos)² pulses (peak 2.67 I1, f0 weight 0.798), so the aux
       path is 15% high and a -6 dBFS input reads -8.8 dBFS. P/N amplitude drifts with mobility.
     - serious
     - Degenerated sources with equal res_high_po for P and N. The mean current is biased with the sine
       present. Aux weight and full scale are sized from the measured pulse. The P and N amplitudes do
       not track by themselves (row 26).
     - dacpulse bench at every corner (dac_pn_mismatch, peak_to_mean, f0_weight); modulator bench
       (function_typical)
   * - 5
     - Thin SNDR margin: the ideal loop gives 42 to 44 dB at Q = 50, and R_sum at ±11% and an f0
       residual of 0.13% each cost about 1 dB.
     - serious
     - The model prices every effect at every corner. The levers are a Q target up to 70 and an I2 trim.
       The working Q target went to 74 (finding 10 below), and R_sum to 181 Ohm. The model bench's lowest
       of eight tones reads 42.6 dB at tt and 41.4 dB at ff_1v89_105 (doc/model.rst gives every corner).
     - model bench (sndr) at every corner
   * - 6
     - The coil's series loss puts the capacitance target at 6.68 pF, not 6.79 pF. A 30 fF unit grows to
       35 fF at cap high (0.129% residual) and the span falls short at cap low.
     - moderate
     - Identical unit MIMs with identical switches, LSB 28.5 fF, fixed 5.40 pF, off/on ratio at most 5%.
       The f search is repeated after the Q search.
     - trim bench (f0_trimmed, span and largest step); captrim bench
   * - 7
     - CM loop: 0.7 mA loads mirrored from a small amplifier branch (ratio about 28) put a mirror pole at
       60 to 90 MHz against a tank CM pole at 8 to 23 MHz, for 18 to 30° of phase margin.
     - moderate
     - Three quarters of each load is fixed from the main bias; the amplifier steers the rest through a
       mirror of ratio at most 8.
     - cmloop bench (cm_loop_stability)
   * - 8
     - gm_in's tank current is at most half its tail (0.35 mA), under the planned 0.42 mA full scale, so a
       -6 dBFS input reads -7.5 dBFS.
     - moderate
     - With the unit halved, full scale is 0.21 mA, 60% of the half-tail.
     - gmin bench (comp_db_m6, comp_db_0); modulator bench (function_typical)

Second review
-------------

A second reading of the plan against the specification found five more cases. Each was checked on the
circuit or in the code as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 1
     - The SNDR row is judged on the mean of four tones, so single tones under 40 dB pass (39, 41, 43 and
       47 dB average 42.5 dB).
     - serious
     - Fixed. The model bench runs eight tones spread over the band by the rule of doc/loop.rst, 65 536
       cycles each, prints each tone's SNDR and reports the lowest as sndr_db.
     - model bench (sndr) at every corner
   * - 2
     - The sampling instant used the StrongARM's aperture measured at tt only, so a 40% slower aperture at
       ss_1v71_m40 hides a 32 ps alignment error.
     - serious
     - Fixed. The p_trim search measures the aperture at the corner it runs at (aperture deck), adds it to
       the clkbuf delay of each code, and prints the result as align_ps.
     - trim and modulator benches (align_ps) at every corner
   * - 3
     - A 5% compression of the pair lowers the working Q by 21%, and a fit over the whole ring-down reads
       Q near 48 while the tank works at 39.6.
     - serious
     - Fixed in the measurement: q_loaded is fitted only where the envelope lies between 0.13 and 0.07 V.
       The pair's large-signal G drops 1.95% at 0.1 V (dacac, tt), inside the plan's 5% and above the
       1% goal, and its cost shows in q_loaded.
     - trim bench (q_trimmed); tests/test_ringdown.py (Q read near the working amplitude)
   * - 4
     - The tank DC current follows q_trim (1.30 mA at code 0, 2.43 mA at code 63), which the common-mode
       loads cannot follow at either end.
     - serious
     - Fixed in the core: each q_trim bit steers its current either into the pair's tail or into a dump
       drawn equally from both tank nodes, so the tank current moves by -2.4 to -3.0 % from code 0 to 127
       over the eight corners (dacac, make crossings LOCKED=1 at ff172d1).
     - dacac bench (itank_delta_pct); cmloop bench (pm_deg and vcm_v at codes 0 and 127)
   * - 5
     - The zero-phase frequency of the tank lies 0.11% below its pole, where the impedance peaks and the
       tank rings, so a trim to zero phase can leave the true centre 0.24% off.
     - moderate
     - Fixed. The f search reads the peak of |Z|, the sizing offers the pole-based capacitance, and the
       trim bench prints the ring-down frequency beside it (ring_error_pct).
     - trim bench (f0_error_pct, ring_error_pct); tests/test_tank.py, tests/test_tankac.py

Review of the first circuit
---------------------------

The first whole circuit was read as a design review: the leaf netlists, the top level, the benches and
their figures from a CI run. Its loop was checked with a behavioural numpy loop and with three
4096-cycle whole-circuit runs outside CI. One more reading of the changed plan added findings 15 to 17.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 9
     - The DAC switches moved about 172 ps after the zero of the DAC current at tt and 220 ps at
       ss_1v71_m40, where the current is already a fifth of its peak, and no bench printed that instant.
     - moderate
     - Measured now in the loop's own chain. A later sine with a fixed RC delay in clks put the switches
       within 18 ps of the zero at tt, but the RC spreads too much over the corners for the p_trim range,
       so it was withdrawn (doc/timing.rst). A faster switch driver put the switches 78.4 to 89.2 ps
       after the zero over the three corners (CI run of commit 881bdf4), and the sine now lies 70 ps
       after the clk edge instead of 45 ps, an interface requirement in the README's pin table, which
       puts them 53.2, 64.2 and 54.4 ps after it at tt, ss_1v71_m40 and ff_1v89_105 and 133.0 ps at
       the latest crossing (trim and response benches at commit 6dbc338, doc/crossings.rst): inside the
       ±150 ps row everywhere, and inside the ±60 ps goal at tt and ff_1v89_105.
     - modulator bench (switch_timing, the switch instant less the current's zero, within ±150 ps, from
       the response decks of its model fit)
   * - 10
     - The SNDR row holds every tone, and the ideal loop at Q = 50 falls under 40 dB near the band centre;
       the aux weight moves the lowest tone by several dB.
     - serious
     - keiband/idealloop.py (make loop) settles the working Q and the aux weight on the lowest of eight
       tones spread by a fixed rule (doc/loop.rst). The working Q target is 74. The response bench found
       the aux path at 1.08 of nominal, and R_sum went from 252 to 187 and then 181 Ohm, for an aux weight
       of 0.67 to 0.91 over the corners (doc/long_runs.rst).
     - make loop and tests/test_idealloop.py; trim bench (q_trimmed); modulator bench (aux_weight); model
       bench (sndr), whose lowest tone at each corner takes the measured aux weight and the ring-down's
       Q against swing
   * - 11
     - The core's degeneration resistors were single instances with m = 7, so each mismatch sample moved
       seven units as one and dac_pn_mismatch read the spread of one unit.
     - moderate
     - Every degeneration unit is its own instance, as drawn in the layout. The 40 samples now give
       -1.94 to +2.66 % for mean and 3 sigma, with no added area.
     - dacpulse bench (dac_pn_mismatch, 40 samples)
   * - 12
     - The review cases of the plan had no rows of the project's own, and the StrongARM offset was
       measured only in a private deck.
     - moderate
     - Rows of the project's own in signoff/keiband.toml: switch_timing, aux_weight, alignment, q_small,
       q_fullscale, q_step, ring_frequency, pair_compression, tank_cm, gm_in_compression,
       comparator_speed and comparator_offset (a seeded 40-sample offset bench).
     - those rows, at every corner
   * - 13
     - Two benches said that a local ``.param vdd`` would override the corner's supply.
     - minor
     - The comments in the dacac and dacpulse decks now say that the corner's parameters come after the
       deck, so the deck's value is a default for runs by hand.
     - reading the decks
   * - 14
     - A tone near the band centre lost about 6 dB on transistors against the ideal loop in 4096-cycle
       runs, whatever the Q.
     - serious
     - The response bench measures the loop's sampled response to one forced decision on transistors
       (effective f1,1 and f2,1, the aux weight, and the phase of the sampled ringing), and make sim runs
       long records on any tone. The runs and what they ruled in or out are in doc/long_runs.rst. The
       changed circuit's 4096-cycle runs (schematic core) read 41.1 and 37.4 dB at tt and 36.8 dB at
       ss_1v71_m40, within 1.1 dB of the ideal loop on the same tones, all read with the window's cap of
       finding 23 (doc/long_runs.rst).
     - response decks in the modulator and model benches; make sim CYCLES=4096 TONE=...; the model
       against 4096-cycle records on its worst
       tones at tt, ss_1v71_m40 and its worst corner ff_1v89_105: within 1.1 dB at tt and 1.6 dB at
       ff_1v89_105, and 1.9 to 3.9 dB better (3.0 dB on the mean of four seeds) at ss_1v71_m40, at the edge
       of the 3 dB allowed, with the effects that the model leaves out listed in doc/model.rst
       (doc/long_runs.rst; finding 25 below takes this further); modulator bench (tone_agreement)
   * - 15
     - A higher working Q multiplies the pair's compression: a 5 % drop at Q 80 puts the tank at Q 55.
     - serious
     - The trim bench fits Q near the working swing, from full scale down and at small swing, and the
       pair's drop at 0.1 V is held under 2 % at the three corners. At the crossing ss_1v71_m40_low it
       is 2.45 %, and the small-signal Q there reads 108.5; four changes to the pair are recorded in
       doc/failures/tank-pair-compression-cold.rst, and the item stays in signoff/pending.
     - trim bench (q_trimmed, q_small, q_fullscale); dacac bench (pair_compression); the model takes the
       tank's Q against swing from the ring-down's three bands at every corner
   * - 16
     - A 1.5 % tail step moved the working Q by 12 to 18 % at a high target.
     - moderate
     - The q_trim bank is its own leaf (qtrim) with a 10 uA step, now seven bits above a 0.88 mA fixed
       tail so that the crossed corners also lie inside its range (doc/failures/tank-q-trim-range.rst).
     - trim bench (q_step, within 5 %)
   * - 17
     - A p_trim search that reached code 0 or 15 silently took the end code.
     - moderate
     - The search now fails on an end code, and the crossings print the codes.
     - tests/test_trim.py; trim bench at the crossings (doc/crossings.rst)

Review of the landed design
---------------------------

The landed design, with every locked row met on the drawn core, was read as a design review: netlists,
layout script against schematic, benches, the model and its fit. The loop at small inputs and near the
band centre was also run on an ideal loop, on the model and on three 4096-cycle whole-circuit records,
each measured without the window's cap of finding 23.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - For weak inputs the loop sticks with every decision at +1: with a constant decision the tank is
       driven only at fs and its harmonics, and the sampled loop has positive feedback at DC. Below about
       -35 dBFS the idle cycle carries no tone where it does not stick.
     - serious
     - Settled on the ideal loop (doc/loop.rst): a 17-stage LFSR's taps 1, 3 and 7 at 4:2:1 as dither
       (0.3 u rms) and a low-pass of the decisions (1 u, pole 0.02 fs) against them, both on a second
       input pair of the StrongARM, built on transistors (dithergen) and carried by the model. Dither
       alone cannot free the stuck state with the offsets, and the low-pass alone leaves the dead zone.
       The model reads a longest run of 17 to 19 over every level at the three corners, and the whole
       circuit a run of 5 after its release at tt and ff_1v89_105 (CI run of commit cb6e318); at
       ss_1v71_m40 the loop broke the forcing input before the release, so that figure is not certified.
       The -40 dBFS point reads -3.6 to -1.1 dB against 0 dB and stays open.
     - own rows stuck_state and weak_signal (model bench, every level from -80 to 0 dBFS, from rest and
       after a burst), stuck_escape (modulator bench: the whole circuit forced to +1 with a -40 dBFS
       input, doc/failures/loop-stuck-state.rst), the dither bench's rows; signoff/pending
       (keiband:spec:weak_signal, keiband:spec:stuck_escape)
   * - 19
     - The model takes the comparator's systematic offset (0.25 mV), while the offset row measures 3
       sigma of about 6 mV, worth about 1 dB on the lowest tone in the ideal loop.
     - moderate
     - The model bench judges the sndr, stuck-state and weak-signal figures with the offset at its mean
       and 10 mV either side, the bound that the offset row puts on 3 sigma, since a bench cannot draw
       mismatch. The decisions' low-pass acts as a servo on the offset, so the chosen lever moves by
       under 1 dB across the three offsets at -6 dBFS.
     - model bench (sndr, stuck_state, weak_signal), each printing its figure by offset
   * - 20
     - The trim, response, modulator and agree benches shared their simulations through a store of runs
       in build/shared_runs, keyed by a hash of the deck, so a figure depended on which bench ran first
       and could read a stale run.
     - moderate
     - The store is gone: every command bench runs each of its decks in its own run folder. The trim,
       modulator and model benches each run their own searches, the modulator bench runs the model on
       its own stimulus for the tone agreement, and the agree and response benches are gone. The Q
       search takes one ring-down (doc/benches.rst), and CI took 137.9 CPU minutes at commit d83fbb0.
     - reading keiband/ngspice.py; CI time in the README and doc/benches.rst
   * - 21
     - The model fault ran only at a release, because the model bench is long, so CI never showed that a
       circuit slip moves a figure of the model.
     - moderate
     - The fault (R_sum drawn at half its width) ran in every CI run on the project's row
       sndr_typical, the sndr figure at tt alone. With the wider tone set of finding 24 that figure is
       under 40 dB without the fault, so the fault could show nothing and was taken out with its row.
       The model fault is now the filter drivers of the decisions' low-pass fed from each other's
       input, on the row stuck_state_typical (the stuck-state figure at tt alone).
     - signoff run's faults check (tests/faults/dither_lowpass_sign.patch); signoff/pending
       (fault-rsum-retired)
   * - 22
     - The plan's pin list gave q_trim[5:0]; the circuit has seven bits.
     - minor
     - The plan and the README's pin table give q_trim[6:0].
     - reading the plan and the README
   * - 23
     - The SNDR of a tone off the record's bins read the window: the leakage beyond the Hann main lobe
       counted as noise, so a clean tone 0.3 bin off read 36.6 dB on 4096 cycles.
     - serious
     - keiband/spectrum.py fits the tone at its frequency with Hann weights and takes it out of the
       record before the band is summed, and fails where the band holds a line stronger than the tone.
       The bench clock's period is written to 12 digits, where 6 had moved the tone by 0.002 bin
       (doc/failures/bench-clock-period.rst). The capped records are marked in doc/long_runs.rst.
     - tests/test_spectrum.py (tones on and between bins on both sides, known in-band noise, a tone read
       at the wrong frequency); doc/long_runs.rst (near-centre records)
   * - 24
     - The sndr row's eight tones come no closer than 0.25 MHz to the band centre, where the idle cycle
       is strongest and the ideal loop at a working Q of 74 falls under 40 dB.
     - serious
     - The model bench's tone set adds eight tones within 0.2 MHz of the centre, on and off the bins
       (keiband.idealloop.tone_set), and its sndr figure is the lowest of the 16 over the three offsets.
       No setting of dither, low-pass, window, run breaker or working Q holds 40 dB on that set even in
       the ideal loop (37.9 to 38.5 dB with the chosen lever at 10 mV of offset), and the model reads
       36.8 to 37.8 dB, so the sndr row stays open with three attempts recorded in doc/loop.rst. The
       near-centre transistor records were not rerun with the dither generator.
     - model bench (sndr on the wider set); signoff/pending (keiband:spec:sndr, near-centre-long-runs)
   * - 25
     - The model read 2.2 to 3.9 dB better than the transistors on a near-centre tone.
     - serious
     - The model had the coil's loss in parallel with the tank; it now has it in series, from an AC run
       of the coil, and takes f0 from the response decks' ringing with the comparator clocked
       (doc/failures/model-coil-loss.rst). On six near-centre records it now reads 0.84 dB better on the
       mean, but not within 1.5 dB on every record (-1.8 to +3.1 dB silent), about the spread of one
       record.
     - doc/long_runs.rst (near-centre records); signoff/pending (model-long-run)

Later finding
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The P/N row read pulse charge, which the reference sets. The sources' fundamentals at fs were 6 to
       15 % apart at every corner.
     - serious
     - Units resized, cascode levels shifted, P coupling MIM resized (doc/failures/dac-pn-mismatch.rst).
     - dacpulse bench (dac_pn_mismatch, dac_pn_mismatch_corners)
   * - 27
     - The centre-frequency row was met on the impedance peak with the comparator in reset; with it
       clocked as in the loop the centre is 0.151 to 0.246 % low at the five crossed corners.
     - serious
     - Not made: the f search still trims the peak in reset (doc/failures/trim-clocked-f0.rst).
     - model bench (f0_clocked_error_pct) in CI at the three corners and ``crossings/run.py --bench
       model`` at the crossings; signoff/pending (trim-clocked-f0)
