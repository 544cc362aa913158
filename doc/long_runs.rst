Long records and the loop's sampled response
============================================

The 256-cycle modulator bench shows the function at every corner, but it cannot show the in-band noise of
a single tone. A 4096-cycle whole-circuit run of the first circuit at tt had given 45.0 dB SNDR for the
bench's tone (433 MHz, 1 MHz from the band centre after folding) and 29.7 dB for a tone near the centre,
where the ideal loop gives about 36 dB on the same record length (all three read with the window's cap
described below). This note records the runs made to find
the effect behind that gap.

Long runs
---------

The SNDR figures of this section and the next two were read with the window's cap in place (design
review, finding 23): the old keiband/spectrum.py summed the tone over its Hann main lobe and counted the
leakage beyond it as noise. A clean tone at 433 MHz lies 0.11 bin off a bin of a 4096-cycle record and
read at most 44.6 dB that way, one at 432.25 MHz lies 0.22 bin off and read at most 38.8 dB (a sine with
noise 85 dB down, read by the spectrum code of commit 8a32671). So the 433 and 432.25 MHz figures below
were held down by the window, the 432.25 MHz ones most, and they are kept only as the record of those
runs. The tones of the model's records (431.71875 and 433.6875 MHz) lie on bins and were not capped. The
near-centre records at the end of this note replace them all.

``make sim CORNER=C CYCLES=4096 TONE=F`` runs the modulator bench (trim searches, 0.5 us of power-up, 64
warm-up cycles, then CYCLES cycles) at the input frequency F and writes the bitstream and its spectrum to
build/. It prints sndr_db beside tone_dbfs. The near-centre tone is 432.25 MHz, which folds to
143.75 MHz: it is one of the two lowest tones of the ideal loop's eight (doc/loop.rst). With the drawn
core's extraction a 4096-cycle record would run past the bench's 120 minutes, so ``SCHEMATIC=1``
simulates the core from its schematic (without the extraction's wiring capacitance); such a run takes
about 55 minutes of one core.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - circuit
     - corner
     - tone
     - SNDR
     - tone power
   * - first circuit (commit a6d6540, schematic core, working Q about 50, aux weight about 1.08)
     - tt
     - 433 MHz
     - 42.3 dB
     - -6.36 dBFS
   * - first circuit (same)
     - tt
     - 432.25 MHz
     - 30.3 dB
     - -6.38 dBFS
   * - changed circuit (commit 3c319e1, schematic core, working Q 74, aux weight 0.77 at tt, faster switch
       driver; codes f 31, q 25, p 3)
     - tt
     - 433 MHz
     - 41.1 dB
     - -5.88 dBFS
   * - changed circuit (same)
     - tt
     - 432.25 MHz
     - 37.4 dB
     - -5.94 dBFS
   * - changed circuit (same; codes f 5, q 48, p 2)
     - ss_1v71_m40
     - 432.25 MHz
     - 36.8 dB
     - -5.51 dBFS

Both runs used the first circuit's own modulator bench with its record length and tone set from the same
environment variables that make sim now sets. They finished their transients, and their plot step then
failed for want of matplotlib on this machine, so the bitstreams were read from the runs' waveform files
with keiband/modulator.py's own bits_from_dout and keiband/spectrum.py.

The changed circuit's three runs are ``make sim CORNER=C CYCLES=4096 TONE=F SCHEMATIC=1`` in fresh clones
of commit 3c319e1, whose circuit is that of a2750e7 (the later commit changed benches only); the switch
driver's buffers behind r1 were widened after these runs (commit 8c70edc), which moves its switch
instant by 0 to 6.5 ps over the corners (doc/timing.rst). They
printed sndr_db and tone_dbfs as above, and function_typical, function_corners and power met (7.66 and
7.68 mW at tt, 5.15 mW at ss_1v71_m40).

The ideal loop on the same record length and tones (a one-off call of keiband.idealloop.run with
Setting(q=74, aux=0.77), 4096 cycles, its default seed) gives 37.0 dB at 432.25 MHz and 42.2 dB at 433 MHz,
and 36.8 dB at 432.25 MHz with aux 0.91, the ss_1v71_m40 weight. The transistor runs are now within 1.1 dB
of it on both tones, where the first circuit lost about 6 dB near the band centre. What closed the gap in
this round: the aux weight from 1.08 to 0.77 of nominal (R_sum), the working Q from about 50 to 74, and
the switches from 172 to 83 ps after the current's zero at tt. These runs do not say which of the three
mattered most.

Sampled response to one decision
--------------------------------

The response decks (keiband/response.py) measure the loop's response to one decision on transistors. They
were a bench of their own, the response bench of the runs below, and the modulator and model benches now
run them in their model fit. The decks build the front on its coil with the comparator and its first latch on the sum nodes, as in the loop, and
a second clock buffer, comparator, four latches and switch driver whose decisions are forced from the bench.
One run holds every forced decision at -1, a second flips decision 24 to +1, and half the difference of
the two is the response to one decision. Both chains run at the p_trim code that the p search finds, so the
DAC switches and the comparator samples as they do in the loop.

From the tank voltage and the sum-node voltage at the sampling instants after the flipped decision the
bench reads:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - meaning
   * - ring_mv
     - amplitude of the tank's ringing after the pulse, extrapolated back to the pulse centre
   * - sample_gain
     - the sum-node voltage at the sampling instants after the pulse against the tank's; the comparator's
       own sampling takes charge through R_sum, so it reads both paths scaled alike
   * - aux_weight
     - the aux path at the first sampling instant (read before that gain) against half the ringing, which
       is its nominal value in the FIRDAC table
   * - ring_phase_ps
     - the phase of the sampled ringing as a time: positive when the comparator samples later than a
       pulse centred on the sampling instant would ring
   * - switch_zero_ps
     - the switch drive's crossing less the zero of the DAC current, half a period before the pulse centre
       that the dacpulse deck measures
   * - f11_eff, f21_eff
     - ring_mv and the aux path in units of the plan's comparator unit u = 50 mV, times 0.309 and 1/4

Suspects
--------

The first version of the response bench at tt (drawn core, first p_trim search) read a ringing amplitude of
40.1 mV, an aux weight of 0.82 and a ringing phase of -48 ps. Two further runs of the same pair of decks,
one with the observing comparator clocked and one with its clock held low, were made outside the bench at
tt to rule suspects in or out (a private driver around keiband/response.py, codes f 29, q 20, p 10):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - comparator clocked
     - comparator held
     - reading
   * - ring_mv
     - 39.9
     - 39.9
     - the comparator does not disturb the tank
   * - ring_phase_ps
     - -52
     - -48
     - not the comparator's kickback
   * - sum node against tank, even samples after the pulse
     - 0.89
     - 1.00
     - the comparator's sampling scales what it reads
   * - aux path at the first sample, read after that scaling, as a weight
     - 1.08
     - 1.07
     - the aux path was 1.08 of nominal

So the comparator's own sampling takes about 11 % of the sum-node voltage through R_sum, alike for the tank
and the aux path, which a 1-bit quantizer does not see. Read without that correction the aux path looked
like 0.82 of nominal, but it was 1.08. That is close to the review's estimate of 1.1 from the bench figures,
and well short of the 1.4 that reproduces the whole 6 dB gap in the ideal loop. In the ideal loop at a
working Q of 74, an aux weight of 1.08 costs about 0.4 dB on the lowest tone against 0.8, and 1.2 (the
aux weight at a corner where R_sum runs 11 % high) about 2.4 dB (``python3 -m keiband.idealloop --q 74
--cycles 16384 --aux A``: 40.5, 40.9 and 38.5 dB for A = 1.08, 0.8 and 1.2).
R_sum went from 252 to 187 Ohm (res_high_po W = 5, L = 1.6 um), for an aux weight of 0.80 at tt with the
correction in place. With the redesigned StrongARM the aux weight at ss_1v71_m40 read 0.945 (response
bench, 187 Ohm), at the edge of the 0.6 to 0.95 row, so R_sum is now 181 Ohm (L = 1.5 um), which centres
the spread in the row: 0.770 at tt, 0.912 at ss_1v71_m40 and 0.669 at ff_1v89_105 (``signoff sim
signoff/keiband.toml response --corner C``, drawn core, new switch driver).

The ringing phase of about -48 ps means that the tank rings as if the comparator sampled 48 ps before
the centre of a symmetric pulse, although the p search puts the sampling instant within 1 ps of the charge
centroid that the dacpulse deck measures. In the circuit of these records the P and N halves of the DAC
pulse had centroids 122 ps apart (dacpulse deck at tt, drawn core: +81 and -41 ps; 168 ps since the
source units changed), as they had in the first circuit (+61 and -64 ps), so
each half is off the sampling instant although their sum is centred. In the ideal loop a sampling instant
0.027 T early costs nothing on the lowest tone at Q 74 (42.1 dB with it, 40.9 dB without, aux 0.8, with
``--sample-offset -0.027``). The
switch instant (the response bench's switch_zero_ps) is the other timing suspect (doc/timing.rst).

The model against long records
------------------------------

The model's lowest of its eight tones at tt was tone 4 (431.754 MHz) in the fit of the moment; the final
fit puts tone 0 (433.749 MHz) lowest at tt, 0.12 dB under tone 4, and at its worst corner, ff_1v89_105
(model bench, doc/model.rst). The nearest bins of a 4096-cycle record are 431.71875 and 433.6875 MHz. The
whole circuit ran the first at tt and at ss_1v71_m40 and the second at ff_1v89_105, for 4096
cycles (``make sim CORNER=C CYCLES=4096 TONE=431.71875e6 SCHEMATIC=1``, the circuit of commit 49ee014,
unchanged since, core from its
schematic, 58, 60 and 31 minutes of transient). The model then ran the same tone, level and length with the
parameters that the model bench fitted on the same view and corner (``signoff sim signoff/keiband.toml
model --corner C --schematic``, at the code of commit 9db6f57, and of 26f810a at ff_1v89_105; the model
bench gave the same figures at tt with both), four times with different noise seeds
(``python3 -m keiband.compare RUN PARAMETERS --tone 431.71875e6 --cycles 4096``).

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - corner
     - transistors
     - model, four seeds
     - codes f, q, p
   * - tt
     - 42.73 dB, -5.97 dBFS
     - 41.60 to 42.91 dB, -6.04 dBFS
     - 30, 46, 5 in both
   * - ss_1v71_m40
     - 40.75 dB, -5.63 dBFS
     - 42.69 to 44.68 dB (mean 43.79), -5.65 dBFS
     - 5, 67, 3 in both
   * - ff_1v89_105 (433.6875 MHz)
     - 45.93 dB, -6.12 dBFS
     - 44.35 to 46.65 dB, -6.38 to -6.43 dBFS
     - 61, 72, 10 in both

At tt the model lies within 1.1 dB of the transistors, and at ff_1v89_105, the model's worst corner, within
1.6 dB. At ss_1v71_m40 it reads 1.9 to 3.9 dB better
(3.0 dB on the mean of the four seeds), at the edge of the 3 dB that the model may read better before it
signs the SNDR row. The seeds alone spread the model's figure by 2 dB on a record of this length, and the
transistor run is one record with silent devices, so a 4096-cycle record cannot settle a difference of
this size. The effects that the model is known to leave out are in doc/model.rst: its ringing for one
decision is larger than the transistors', and its sampled ringing has another phase. A model whose pulse
was moved so that its ringing phase matched the transistors' read 43.0 to 44.5 dB at ss_1v71_m40 and 41.3
to 47.7 dB at tt on the same records, which is no closer, so that change was not kept.

Near-centre records
-------------------

Six whole-circuit records on two tones near the band centre: 432.140625 MHz, which folds onto a bin of a
4096-cycle record 0.14 MHz from the centre, and 431.9 MHz, 0.1 MHz from the centre and 0.29 bin off the
bins (``make sim CORNER=C CYCLES=4096 TONE=F SCHEMATIC=1``, the circuit of commit ead5a77, unchanged since,
core from its schematic, 42 to 44 minutes of transient each with six runs at once on eight cores). The
SNDR is read without the window's cap, by the fitted tone of keiband/spectrum.py, at the frequency that
each record's own clock folds the tone to: these records still had the bench clock's period written to six
digits (design failure "Bench clock written to six digits"), which moves the tone by 0.002 bin and the
SNDR by under 0.25 dB. The model ran the same tone, level and length on the parameters that the model bench
fitted on the same view and corner (``signoff sim signoff/keiband.toml model --corner C --schematic``,
codes equal to the records'), silent and with four noise seeds (``python3 -m keiband.compare RUN
PARAMETERS --cycles 4096``). "Before" is the model of commit 1ada65c, whose tank had the coil's loss in
parallel, "now" the model of commit 81584e3 (design failure "Model's coil loss in parallel with the tank").

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 18 18 20

   * - corner
     - tone (MHz)
     - transistors
     - model before, silent; four seeds (mean)
     - model now, silent
     - model now, four seeds (mean)
   * - tt
     - 432.140625
     - 41.51 dB, -5.96 dBFS
     - 43.24; 43.24 dB
     - 40.66 dB
     - 41.17 to 41.97 dB (41.41)
   * - tt
     - 431.9
     - 41.81 dB, -5.96 dBFS
     - 40.69; 40.91 dB
     - 40.01 dB
     - 39.77 to 40.68 dB (40.18)
   * - ss_1v71_m40
     - 432.140625
     - 39.41 dB, -5.64 dBFS
     - 42.67; 43.06 dB
     - 42.33 dB
     - 40.67 to 42.08 dB (41.17)
   * - ss_1v71_m40
     - 431.9
     - 38.12 dB, -5.65 dBFS
     - 41.09; 40.98 dB
     - 39.01 dB
     - 39.51 to 41.19 dB (40.14)
   * - ff_1v89_105
     - 432.140625
     - 40.65 dB, -6.15 dBFS
     - 41.68; 41.47 dB
     - 43.75 dB
     - 43.16 to 44.56 dB (43.98)
   * - ff_1v89_105
     - 431.9
     - 40.00 dB, -6.13 dBFS
     - 41.33; 41.55 dB
     - 40.77 dB
     - 40.20 to 42.61 dB (41.44)

The bench printed 41.81, 35.54, 39.49, 35.87, 41.00 and 34.87 dB for these records with the old spectrum
code, the 431.9 MHz ones at the window's cap. On the transistors the near-centre tones read 38.1 to 41.8
dB, under the 40 dB of the sndr row at ss_1v71_m40 on both tones; the row's eight tones do not come this
close to the centre (design review, finding 24).

The model now lies within 1.5 dB of the transistors on three records of six when silent (tt at 432.14
MHz, ss_1v71_m40 at 431.9 MHz, ff_1v89_105 at 431.9 MHz), and on two of six on the mean of its seeds. It
reads 1.8 dB worse at tt on 431.9 MHz and 2.9 and 3.1 dB better at ss_1v71_m40 and ff_1v89_105 on
432.14 MHz, so the 1.5 dB that the model must hold near the centre is not met, and signoff/pending keeps
the item with these figures. On the mean of the six records it reads 0.84 dB better silent and 1.14 dB
with its seeds, where the model before read 1.53 and 1.62 dB better. The spread of a single record is
of the same size: four seeds spread the model by up to 2.4 dB on one record, and in runs made while the
coil's loss went into the model, moving the tone by up to 600 Hz (0.004 bin) moved the silent model by
0.8 to 1.5 dB. So one 4096-cycle record a tone cannot settle a difference of 1.5 dB either way. doc/model.rst lists what is known to differ.

Since commit 91e6695 the modulator bench itself runs the model beside a record long enough for an SNDR:
the same stimulus, silent and on four noise seeds. Its first such run, ``make sim CORNER=tt CYCLES=2048
TONE=431.9e6 SCHEMATIC=1`` (the bench clock at 12 digits, codes f 30, q 46, p 5 as in the records
above, 9.3 minutes of transient), read 43.0 dB on the transistors, 40.7 dB on the silent model and 39.5
to 41.3 dB on the seeded one, and -0.14 dB of tone agreement. On half the record length the model again
reads worse than the transistors at tt on this tone.

.. image:: spectrum_tt_431p9.png

The spectrum is that of the tt record at 431.9 MHz, as its modulator bench wrote it.

One more change was tried on the model and not kept. The comparator on these records decides as if it
sampled the tank later than the model's sampling instant (doc/model.rst), so the silent and seeded
model ran again with the sampling instant 20, 50 and 10 ps later at tt, ss_1v71_m40 and ff_1v89_105
(the parameter files edited by hand, the switch instant held). It read 41.91 and 39.72 dB silent at tt,
36.75 and 40.24 dB at ss_1v71_m40 and 42.98 and 43.06 dB at ff_1v89_105 (432.14 and 431.9 MHz), no
closer on the whole, and no block simulation measures that instant yet.

With the dither generator
~~~~~~~~~~~~~~~~~~~~~~~~~

The records above are of the circuit without the cure for weak inputs. The dither generator's seventeen
flops, which switch every period, make the whole-circuit transient about four times slower: the modulator
bench's 432 cycles took about 20 minutes at tt beside three other runs, against 4.2 minutes before. A
4096-cycle record would then take about three hours of one core, so the near-centre records were not
rerun with the generator in this change, and the model's agreement on them with the cure is not known
(signoff/pending, near-centre-long-runs). The 256-cycle tone agreement of the modulator bench is in the
README.
