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


Small inputs and the band centre
--------------------------------

Without a lever the loop fails weak inputs in two ways. With the comparator offset at either end of its
3σ spread (-5.55 and +6.04 mV), every record from -80 to -35 dBFS locks with all decisions equal, from
rest and after a burst. Where it does not lock, the idle cycle carries no tone below -30 dBFS. The same
idle cycle holds the tones near fs/4 under 40 dB at -6 dBFS. The script tries three levers against
this, alone and together.

Dither. A 17-stage Fibonacci LFSR (x^17 + x^14 + 1) shifts once a period. Stage 1 takes stage 17 XOR
stage 14, and every stage is at logic 1 after power-up, which is instant 0 of the warm-up. A stage
reads +1 at logic 1 and -1 at logic 0. The dither at instant n is A Σ w_k b_k[n], with integer
resistor weights scaled to sum to 1, so A is the peak in u (keiband/dither.py). Stages are the same
sequence delayed, so the taps shape the dither's spectrum. Taps 1, 3 and 7 with weights 4, 2 and 1
give 4 - 2 - 1 at fs/4, which puts 13 dB less of the dither in the band than white dither of the same
rms. Taps 1, 3 and 5 with equal weights give 1 - 1 + 1 (4.8 dB less). Seeded Gaussian dither is the
reference.

Low-pass. y[n] = y[n-1] + a (d[n] - y[n-1]) with a = 1 - exp(-2π × pole/fs), and the comparator sees
the sampled value less k y[n-1]. A run of equal decisions then pulls the comparator back.

Working Q. The third lever is a higher working Q, with the same G drop.

The comparator also has 1 mV rms of noise, as in the rest of this page.

Corner settings
~~~~~~~~~~~~~~~

Each corner takes the working Q and aux weight from the trim bench. The G drop at 0.1 V is solved so
that the script's small-signal Q equals the trim bench's, which the quadratic pair model meets exactly.

============  =========  =====  ==========  ==============
corner        working Q  aux    G drop      small-signal Q
============  =========  =====  ==========  ==============
tt            74.9       0.763  1.473 %     85.6
ss_1v71_m40   77.7       0.911  2.009 %     94.6
ff_1v89_105   74.0       0.667  2.101 %     89.9
============  =========  =====  ==========  ==============

Tones and cases
~~~~~~~~~~~~~~~

The rule was fixed before the first run (``tone_set`` in keiband/idealloop.py). The eight band tones
above are kept. Eight more sit within 0.2 MHz of fs/4: the centre itself, on bins nearest -0.04,
-0.08 and -0.15 MHz, and half a bin above the bins nearest +0.02, +0.06, +0.11 and +0.2 MHz. With the
band tones at ±0.25 MHz this covers the 0.5 MHz around the centre with 16 tones. A record shorter
than 16 384 cycles merges some near-centre tones, and each frequency is then kept once.

Each lever is run at -6 and -40 dBFS on 65 536 cycles, and at every level from -80 to 0 dBFS in 5 dB
steps on 16 384 cycles. Each level is run from rest and after 256 cycles at 0 dBFS, which are the first
256 of the 1024 warm-up cycles. Each is run with the comparator offset at 0, -5.55 and +6.04 mV. The
figures are the longest run of equal decisions in the record, over all tones and cases, and the
lowest tone. A record that carries no tone at its frequency is "no tone". The centre tone without
dither locks to a pattern of period 8 that leaves nothing in the band but the tone at its right
level, which counts as clean.

Levers
~~~~~~

The longest run is over the whole level sweep. The -40 and -6 dBFS figures are the lowest tone over
the 16 tones and three offsets on 65 536 cycles. All rows come from
``python3 -m keiband.idealloop --small-inputs --lever NAME`` (about 9 s a lever and corner), and the
combinations from the same command with ``--dither lfsr --dither-rms R --taps 1,3,7 --weights 4,2,1
--lowpass K``.

==========================================  ==================  ==================  ==================
lever (name)                                tt                  ss_1v71_m40         ff_1v89_105
                                            run, -40, -6        run, -40, -6        run, -40, -6
==========================================  ==================  ==================  ==================
none                                        16384, --, 37.6     16384, --, 37.6     16384, --, 38.6
low-pass k 0.5, pole 0.02 (lowpass)         31, --, 37.0        43, --, 36.9        19, --, 37.6
Gaussian 0.1 u rms (gauss0.1)               16384, --, 39.8     16384, --, 39.2     16384, --, 40.7
Gaussian 0.2 u rms (gauss0.2)               1331, -7.0, 39.1    5084, --, 39.2      749, -1.6, 39.6
LFSR stage 1, 0.1 u (one0.1)                16384, --, 40.1     16384, --, 39.3     16384, --, 40.3
LFSR stage 1, 0.2 u (one0.2)                16384, --, 39.3     16384, --, 39.8     16384, --, 39.8
LFSR 1,3,5 equal, 0.1 u rms (equal0.1)      16384, --, 39.9     16384, --, 39.7     16384, --, 40.4
LFSR 1,3,5 equal, 0.2 u rms (equal0.2)      16384, -8.9, 39.1   16384, --, 39.1     16384, -3.1, 39.4
LFSR 1,3,7 4:2:1, 0.1 u rms (binary0.1)     16384, --, 40.4     16384, --, 39.9     16384, --, 40.8
LFSR 1,3,7 4:2:1, 0.2 u rms (binary0.2)     16384, --, 39.7     16384, --, 40.1     16384, -2.4, 40.1
k 1.0 and 4:2:1 at 0.1 u rms (strong)       11, --, 38.6        11, --, 38.1        11, --, 39.5
k 1.0 and 4:2:1 at 0.3 u rms (chosen)       16, 0.7, 38.2       20, 0.4, 38.3       17, 0.7, 38.4
==========================================  ==================  ==================  ==================

"--" is no tone. More combinations were run with the same functions from a scratch script, each of
which the command above repeats with its own options (low-pass k 0.5 and
1.0, poles 0.01 to 0.05 fs, LFSR and Gaussian dither of 0.1 to 0.6 u rms, k 1.5). With k 0.5 no
dither level keeps every run at 32 or under at all three corners (the worst reached 41 to 51 at
ss_1v71_m40). Dither alone never frees the stuck state with the offsets, even at 0.6 u rms (runs of
90 to 242). Gaussian dither at 0.3 u rms with k 0.5 gave 2.1 dB at -40 dBFS but 37.5 dB at -6 dBFS
at tt and a run of 33 at ss_1v71_m40. The held-out study's figures are only partly borne out: 0.2 u
rms of Gaussian dither does not remove the stuck state here, because the offsets keep the loop locked.

A higher working Q, with the corner's G drop and the small-signal Q then over 100
(``--small-inputs --corner tt --corner-q 85 --lever binary0.1,chosen``, and 95):

=========  ==============  =================  ====================
working Q  small-signal Q  binary0.1: -6 dB   chosen: run, -40, -6
=========  ==============  =================  ====================
74.9       85.6            40.4 (stuck)       16, 0.7, 38.2
85         99.3            41.3 (stuck)       20, 1.7, 38.8
95         113.4           41.8 (stuck)       18, 2.4, 39.8
=========  ==============  =================  ====================

At ss_1v71_m40 a working Q of 90 (small-signal Q 113.9) gives 19, 1.6 and 39.3 dB with the chosen lever.

More levers
~~~~~~~~~~~

Three more levers were run after the table above, at -6 and -40 dBFS on 65 536 cycles and with the
offset also at -10 and +10 mV, the bound that the offset row puts on 3σ
(``--small-inputs --no-levels --offsets-mv 0,-5.55,6.04,-10,10`` with the options named).

The mean of the last 4, 8 or 16 decisions in place of the one-pole low-pass (``--window N --lowpass
K``) has its zeros at fs/4, so it adds nothing at the band centre. It still costs more than the
one-pole low-pass: with k 0.5 u and 0.2 u rms of 4:2:1 dither the lowest tone at -6 dBFS is 37.8,
37.4 and 38.2 dB at tt for windows of 4, 8 and 16, and with k 1.0 u it falls to 35.5 to 36.9 dB. The
decisions carry most of their power near DC in a bandpass loop, and any path that feeds them back
moves the comparator's threshold by that power.

A run breaker (``--breaker N --kick K``) pushes the comparator by K against a run once it has reached
N equal decisions. It holds every run of the level sweep at tt to N to N + 3 for N of 12, 16 and 24
and K of 1 or 2 u (``--small-inputs --corner tt``), but it does not cure the dead zone with the
offsets. With 0.3 u rms of 4:2:1 dither the lowest tone at -40 dBFS is -2.1 to -3.1 dB
at tt.

The offset is what the one-pole low-pass cures at -40 dBFS. Without it, 0.3 u rms of 4:2:1 dither
gives 3.0 dB at -40 dBFS at tt with no offset, -0.9 and -1.2 dB at -5.55 and +6.04 mV, and -9.2 and
-7.8 dB at -10 and +10 mV. The low-pass acts as a servo on the decisions' mean and holds the
chosen lever at 0.3 to 1.2 dB over all five offsets at every corner. A slower low-pass (pole
0.005 or 0.002 fs) with a breaker for the runs gains about 1 dB at -6 dBFS (39.3 to 40.0 dB with
k 0.5 u, pole 0.005 fs, 0.2 u rms and a breaker of 16 at 2 u) but loses the -40 dBFS point at
ss_1v71_m40 and ff_1v89_105 (no tone, or -0.9 to -1.0 dB).

At -6 dBFS over the five offsets the best dither alone (4:2:1 at 0.1 to 0.15 u rms) gives 38.4 to
39.6 dB at ±10 mV and 40.2 to 41.3 dB at 0 mV, and taps that null fs/4 (1 and 3 equal, or 1, 3 and 5
at 1:2:1) do no better. So no setting of these levers holds 40 dB at -6 dBFS over the tone set with
the offset at ±10 mV, while the chosen lever holds 37.9 to 38.5 dB there, against 35.8 to 37.8 dB
for the loop without a lever.

Choice
~~~~~~

The low-pass at k 1.0 u with its pole at 0.02 fs and LFSR dither from taps 1, 3 and 7 with weights
4, 2 and 1 at 0.3 u rms (A = 0.458 u peak, 22.9 mV) meet the first two goals at every corner with the
offsets. The longest run is 16 to 20, and the lowest tone at -40 dBFS is 0.4 to 0.7 dB. It misses the
third. The lowest tone at -6 dBFS is 38.2 to 38.4 dB against the 40 dB it must clear with margin, and
a higher working Q recovers only about 1.5 dB at Q 95, where the small-signal Q passes 100. The
low-pass alone frees the stuck state but leaves the dead zone, and dither alone cannot free it with
the offsets, so both levers are needed. A mode pin does not help either. The low-pass must stay on in
both modes to hold the runs, and with it a strong-signal mode at 0.1 u rms gives 38.1 to 39.5 dB,
still under 40. The -6 dBFS row therefore needs a lever beyond these three. The -40 dBFS figure on
16 384 cycles is about 1 dB lower (-0.4 dB at tt), so a bench on the shorter record would not show 0 dB.

With the offset at 10 mV either side of zero, the bound that the offset row puts on 3σ and the spread
at which the model bench judges the loop, the chosen lever gives runs of 17, 20 and 20, -40 dBFS
figures of 0.3, 0.4 and 0.4 dB and -6 dBFS figures of 37.9, 38.1 and 38.3 dB at tt, ss_1v71_m40 and
ff_1v89_105 (``--small-inputs --lever chosen --offsets-mv 0,-10,10``).

On transistors and in the model
-------------------------------

The chosen lever is built as the dithergen block of spice/keiband.spice. Seventeen transmission-gate
flops (xschem/dff.sch) shift on the falling clock edge and are preset to all ones by the loop's own
power-up pulse. A resistor network (xschem/dither.sch) sums stages 1, 3 and 7 through one, two and four
33 kOhm units on each side into ditp and ditn, and a 3.3 kOhm shunt sets the amplitude. dout is
buffered and filtered by an RC of about 14 ns (a 4.2 pF MIM across the two filter nodes) before it is
summed into the same nodes against the decision. The StrongARM takes ditp and ditn on a second input
pair (nfet_01v8_lvt, W 3.2 um, L 0.3 um) beside its main pair, so no dither current reaches the tank or
the sum nodes. The dither bench checks the preset, the sequence and the levels against keiband/dither.py
at the three corners, and the settling at the sampling edge (289 to 495 ps of margin).

The model bench fits the same structure from two block simulations at its corner. A transient of the
generator alone, with dout stepped by a bench source, gives the voltage of each tap, the low-pass's
step and its time constant by least squares on the LFSR's sequence, and three trip-point bisections of
the comparator give its gain from the dither pins (0.196 at tt, read at ±0.1 V). At tt this comes to
21.7 mV of dither peak and 14.1 mV rms (4:2:1 to within 6 %), 47.5 mV of low-pass for y = 1 and a
pole of 0.019 fs (``signoff sim signoff/keiband.toml model --corner tt`` on the tree of commit 521f71a).

dout comes from the second latch, so the low-pass on transistors sees each decision about a period later
than the ideal loop's, and the model takes that delay. It costs the weak tones about 2 dB. With the
fitted parameters at tt the lowest tone at -40 dBFS reads -2.7 dB with the delay and -0.5 dB without it,
and the lowest tone at -6 dBFS reads 36.8 dB over the 16 tones and the three offsets, where the model
without a lever read 33.6 dB at 10 mV of offset and 37.6 dB without offset. The longest run over every
level, tone, offset and start is 19. Taking the low-pass from the StrongARM's outputs, which carry the
decision in the same period, is the next step for the weak tones, but it does not reach 0 dB either on
this figure.

Three further attempts on the model at tt, with the parameters of the circuit before the generator and
the chosen lever typed in, are recorded here: 0.2, 0.25, 0.35 and 0.4 u rms of 4:2:1 dither gave
-2.9 dB (no tone on 16 records), -6.2, -0.9 and -1.7 dB at -40 dBFS; taps 1 and 3 at equal weight,
which null fs/4, gave -0.3 dB at 0.3 u and +0.4 dB at 0.4 u rms, but 36.8 and 35.7 dB at -6 dBFS; and a
low-pass of k 1.5 u gave -0.3 dB at 0.3 u and +0.1 dB at 0.35 u rms, with 36.4 and 35.8 dB at -6 dBFS.
So the -40 dBFS row and the sndr row are not held together by any setting of these levers, and both stay
open (signoff/pending) with their best figures.
