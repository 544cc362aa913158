Ideal loop
==========

keiband/idealloop.py runs the modulator's loop in numpy, with no circuit, to settle the working Q
target and the aux weight. The tank is the 20 nH, Q 8 coil with its capacitance at 432 MHz (3fs/4), and
it is stepped from one sampling instant to the next by the exact state-space map of the second-order
tank. Its net conductance is the coil's loss less the pair's G, and the pair's G falls as 1 - k v² with
the tank's envelope v. The value of k is set by the pair's G drop at 0.1 V (1.95 % as measured on the
first circuit, 1 % as budgeted), and the pair's G at zero swing is chosen so that the tank has the
working Q at 0.1 V. Each decision d[n] steers one raised-cosine current pulse over
[nT + 1.5T, nT + 2.5T] into the tank with f1,1 = 0.309 and, through R_sum, into the comparator with
f2,1 = 1/4 times the aux weight. Both values come from the FIRDAC coefficient solver ("Using Finite
Impulse Response Feedback DACs to design Sigma-Delta modulators based on LC filters", Section III.B).
The comparator takes the sign of the tank voltage plus the aux path, plus a seeded noise of 1 mV rms
and an optional offset.

Voltages are counted in comparator units u (50 mV differential), because one main pulse rings the tank
to 0.309 × 3.23 = 1.0 u. The input is a carrier at 432 MHz less the tone's offset from fs/4, at -6 dBFS
of the full scale from keiband/tank.py for the working Q. Each run settles for 1024 cycles and records
65 536. Tone power and SNDR in the 4 MHz band come from keiband/spectrum.py (Hann window). At -6 dBFS
the tone reads -5.99 to -6.12 dBFS at the target, and the tank's envelope peaks at 0.103 to 0.110 V
with an rms value near 0.05 V. So the tank spends most of its time below the 0.1 V at which the working
Q is trimmed.

With a lossless tank and the nominal weights, the loop's sampled response to one decision equals
z^-2 / (1 + z^-2) to within 1e-14 (tests/test_idealloop.py).

Tones
-----

The rule was fixed before the first run. Tone k of 8 sits at the centre of the k-th eighth of the band
(142.25 + 0.5k MHz after sampling), snapped to the nearest bin of the record. No tone falls on fs/4 or
on a band edge, and the two nearest the centre sit 0.25 MHz on either side of it. The figure is the
lowest SNDR of the eight tones. Each tone has its own noise seed, so a tone sees the same noise in every
run.

Sweep
-----

Lowest tone in dB at the measured 1.95 % drop, for each working Q and aux weight
(``python3 -m keiband.idealloop --sweep``, part of ``make loop``):

=====  =====  =====  =====  =====  =====
Q      0.8    0.9    1.0    1.1    1.2
=====  =====  =====  =====  =====  =====
50     37.9   38.3   39.1   37.5   35.2
60     39.3   39.8   39.7   38.9   37.2
70     40.9   41.3   40.5   40.7   38.4
80     41.7   42.4   41.7   40.9   39.4
85     42.5   42.8   42.3   41.0   40.4
90     42.9   43.8   42.0   41.8   40.3
100    43.6   44.5   43.9   42.2   41.2
=====  =====  =====  =====  =====  =====

R_sum (res_high_po) moves the aux weight by about ±11 % against the coil's reactance between the slow
and fast corners. The same command prints the lowest tone over the aux weight times 0.89, 1 and 1.11:

=====  =====  =====  =====  =====  =====
Q      0.8    0.9    1.0    1.1    1.2
=====  =====  =====  =====  =====  =====
50     37.7   38.1   37.0   35.0   32.5
60     39.3   39.3   38.5   36.5   34.2
70     40.8   40.7   40.1   37.5   36.0
80     41.7   41.7   41.0   39.4   36.9
85     42.2   42.1   40.9   39.4   38.0
90     42.7   41.8   41.7   40.6   37.4
100    43.6   43.9   41.8   41.0   38.5
=====  =====  =====  =====  =====  =====

At the 1 % drop (``--sweep --gdrop 1``) the tables are within about 1 dB of these. A finer grid
(``--sweep --q-grid 70,75,78,80,82,85 --aux-grid 0.6,0.7,0.8,0.85,0.9,1.0``) shows that the lowest tone
is flat to within about 1 dB for aux weights from 0.6 to 0.9 and falls above 1.0. It gains about 0.5 dB
for each step of 5 in Q. With other noise seeds (``--corners --seed 2`` to ``5``) the lowest tone at the
target moves by 0.3 dB or less, and by up to 0.6 dB at the corners of the aux weight.

The loop study of the plan gave a lowest tone of 39.6 dB at Q 60, 40.4 dB at Q 80, 43.0 dB at Q 85 and
45.3 dB at Q 100, and 42.4 to 36.4 dB at Q 80 for aux weights 0.8 to 1.2. It used seven tones and
16 384 cycles with no compression. Without compression (``--sweep --gdrop 0``) this script gives 40.5,
42.1, 43.7 and 44.2 dB at aux 1.0, and 41.5 to 38.7 dB at Q 80, so it sees the same trends with a
weaker fall at a high aux weight. The difference lies in where the tones sit. A scan of 40 tones at
Q 80 and 16 384 cycles (``--q 80 --gdrop 0 --cycles 16384 --tones 40 --aux 1.2``) finds the loop's
worst tones within 0.1 MHz of fs/4, at 38.8, 38.2 and 35.9 dB for aux weights 0.8, 1.0 and 1.2. The
eight-tone rule puts no tone there.

Q window
--------

The Q trim leaves the working Q within half a step of the target, and one step is at most 5 %, so the
working Q lies within ±2.5 % of the target. With the input off the pair's G rises by its drop, so the
small-signal Q is highest at the top of that range. Near full scale (0.135 V) the pair's G falls
further, so the full-scale Q is lowest at the bottom of the range. All three must stay inside 40 to 100.
``--sweep`` prints both ends for each Q of the grid, and ``--qstep`` prints them for one target.

=====  =======================  =======================
Q      1.95 % drop: Qss, Qfs    1 % drop: Qss, Qfs
=====  =======================  =======================
70     85.3, 60.8               78.0, 64.2
78     97.4, 66.8               87.9, 71.0
80     100.5, 68.2 (outside)    90.5, 72.7
85     108.5, 71.9 (outside)    96.8, 76.9
90     116.7, 75.4 (outside)    103.2, 81.0 (outside)
=====  =======================  =======================

The measured drop caps the target at a working Q of 79.7, and the budgeted 1 % drop caps it at 87.5.

Target
------

The working Q target was first set at 78, with the aux weight at 0.8 of nominal. The aux path then adds 0.4u at the
sampling instant (4 I2 R_sum = 20 mV) instead of 0.5u. Q 78 is the highest round target whose window
holds at the drop measured today, and the gain from Q 78 to 85 is about 0.5 dB. The aux weight of 0.8
keeps the whole corner spread (0.71 to 0.89) on the flat part of the curve, below the fall above 1.0.
It also gives the best near-centre tones of the weights tried.

The trim runs then moved the target down to 74 (doc/failures/tank-q-target.rst). At a working Q of
about 72 on transistors (trim bench, schematic core) the small-signal Q with the DAC switching read 85.7,
93.7 and 82.3 at tt, ss_1v71_m40 and ff_1v89_105, so at 78 the slow corner would pass 100. The ideal
loop's lowest tone at Q 74 and aux 0.8 is 40.9 dB on 16 384 cycles
(``python3 -m keiband.idealloop --q 74 --cycles 16384``), between its figures at Q 70 and 80 above. The
tables below were made at 78 and are kept as they were run.

Lowest tone at the target of 78 (``python3 -m keiband.idealloop --corners``, part of ``make loop``):

=====================  ==========  ==========  ==========
pair G drop at 0.1 V   aux 0.712   aux 0.8     aux 0.888
=====================  ==========  ==========  ==========
1.95 %                 41.7 dB     41.7 dB     42.3 dB
1 % (``--gdrop 1``)    41.3 dB     41.3 dB     41.9 dB
=====================  ==========  ==========  ==========

The lowest tone at the target is at least 41.3 dB at every corner of the aux weight, against a limit
of 40 dB.
No allowed Q reaches the stretch figure of 46 dB. The margin is thin, and these checks at the target
eat into it:

- Near-centre tones: tones 0.05 MHz either side of fs/4 read 40.9, 40.1 and 39.6 dB at the three aux
  weights (``--corners --tones 40``), about 1 to 3 dB under the rule's lowest tone.
- Comparator offset: an offset of 10 mV, the 3σ budget, gives 40.4, 40.0 and 38.5 dB
  (``--corners --offset-mv 10``). An offset of 3 mV gives 41.5, 41.1 and 40.7 dB
  (``--corners --offset-mv 3``).
- Tank frequency: an f0 error of 0.15 % gives 41.2 to 41.5 dB (``--corners --f0-error 0.15``).

Q step
------

One step of the Q trim must move the working Q by under 5 % at every corner. A step that lowers the net
conductance G raises Q by G / (G - step), so the step must stay under G (1 - 1/1.05), which is 4.76 % of
the net conductance (``--qstep``). At Q 78 the net conductance is 236.2 µS and the pair supplies
2066 µS at 0.1 V, so one step must be under 11.25 µS, or 0.54 % of the pair's G, at the fast corner.
The pair's currents run about 45 % high at ff_1v89_105. If the step follows the pair's current, it must
be under 7.76 µS (0.38 % of the pair's G) at tt. The first circuit's step of 1.5 % of the tail is about
four times too coarse. For the same pair G at every corner, the tail must span about 0.69 to 1.82 of
its nominal value, which is about 300 steps of that size. A plain binary tail would need 9 bits.

The Q step as built: q_trim steps the pair's tail by 10 uA, now with seven bits above a fixed 0.88 mA so
that the crossed corners also lie inside its range (doc/failures/tank-q-trim-range.rst). The trim bench
reads one step at the chosen code as 3.32 % of the working Q at tt, 2.84 % at ss_1v71_m40 and 3.56 % at
ff_1v89_105, for a working Q of 74.9, 79.4 and 74.0 against the target of 74 (trim bench at the eight
corners, commit 6dbc338, drawn core; doc/crossings.rst). The crossing ss_1v71_m40_low reads 5.38 %,
beside the pole, where the pair compresses most.

