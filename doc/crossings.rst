Crossed corners
===============

The specification's rows are judged at three corners: tt, ss_1v71_m40 (slow, 1.71 V, -40 C, res and cap
high) and ff_1v89_105 (fast, 1.89 V, 105 C, res and cap low). They pair the slow process with the low
supply and the cold, and the fast process with the high supply and the heat. The specification's ranges
(1.71 to 1.89 V, -40 to 105 C) also allow the crossings below, so before the corners count as closed every
block bench runs once at each of them. These runs are kept out of CI.

================  =======  =======  ======  ===========
corner            process  vdd (V)  T (C)   res and cap
================  =======  =======  ======  ===========
ss_1v71_105       ss       1.71     105     nominal
ff_1v71_105       ff       1.71     105     nominal
ff_1v89_m40       ff       1.89     -40     nominal
ss_1v71_m40_low   ss       1.71     -40     low
ff_1v89_105_high  ff       1.89     105     high
================  =======  =======  ======  ===========

Running them
------------

crossings/crossings.toml includes signoff/keiband.toml and adds the five corners, so every cell, bench and
row is the project's own and nothing is copied. signoff accepts the include as it is (``signoff validate
crossings/crossings.toml``), so no other construct was needed. The file sits outside signoff/, so
``make test`` does not run it. It also sets ``patience = 3``, which triples every time-out: on the shared
machine the trim and response benches ran past their 20 minutes (see below).

.. code-block:: sh

    make crossings                  # the five crossings, 5 runs at once
    make crossings LOCKED=1         # and the three locked corners, for comparison
    make crossings JOBS=3           # fewer runs at once (1 to 6)
    python3 crossings/run.py --bench trim --corner tt --out build/trim_tt   # a part of it
    python3 crossings/run.py --report                                       # tables again from results.json

crossings/run.py runs, for each bench and corner,

.. code-block:: sh

    signoff sim -j 1 crossings/crossings.toml BENCH --corner C --samples 0 --out build/crossings/BENCH_C

for dacac, dacpulse, captrim, cmloop, startup, powerup, chain, aperture, gmin, size, trim and modulator,
longest first. The runs recorded below still ran the response bench, whose decks the modulator bench now
runs in its model fit (commit 1ada65c); no crossing has run the modulator bench yet, and the model bench,
which is not in that list, ran at the five crossings once (below). ``-j 1`` keeps a run to one ngspice at a time. ``--samples 0`` makes dacpulse one nominal
run, because without it dacpulse runs the 40 mismatch samples of its row at every corner. So the P/N
mismatch row (dac_pn_mismatch) is not judged here, and pn_mismatch_pct below is the nominal figure.

The driver writes into build/crossings/: results.json (figures, row verdicts, exit code, wall and CPU time
and a hash of each netlist for every run, and ``git status`` and ``git diff --stat`` at the start and the
end), figures.csv, rows.csv, tables.rst, summary.txt and each run's output in logs/. It counts a run as
failed when it prints no figure, exits non-zero with no missed row, prints a line that the driver cannot
read, or leaves out a figure that the same bench prints at another corner. It exits 1 if any run failed or any row was missed, and it prints the
netlists that differed between runs.

In the tables, "a..b" is the least and the greatest value that a deck printed under one name, and
"x and 5 more" is signoff's short form of a longer list. Both are as ``signoff sim`` prints them, and the
full values are in each run's log. "(none)" means not printed. A row line is signoff's verdict at that
corner (MISSED, or NOT MEASURED when the bench gave no value). "minutes" is the wall time of the run on a loaded
machine.

The model bench at the crossings, 2026-12-23
--------------------------------------------

``python3 crossings/run.py --bench model --jobs 5 --out build/crossings_model`` ran the model bench at the
five crossings in a clean clone of commit fe4920f (the DAC source units resized for the P/N amplitudes),
clean at its start and its end, every run on the same netlists: 13.0 minutes of wall time and 57.8 CPU
minutes. The model bench runs the trim searches at its corner, then the response decks, the clocked ring-down
and the other fit decks on the extracted core with the other blocks from their schematics, then the model.
Its figures at the three locked corners are those of the CI run of the same circuit (README, Results).

========================  ===========  ===========  ===========  ===============  ================
figure                    ss_1v71_105  ff_1v71_105  ff_1v89_m40  ss_1v71_m40_low  ff_1v89_105_high
========================  ===========  ===========  ===========  ===============  ================
codes f, q, p             27, 92, 3    27, 123, 9   29, 72, 10   60, 12, 2        3, 122, 10
f0 error, impedance peak  +0.058 %     +0.013 %     -0.050 %     +0.049 %         +0.037 %
f0 error, clocked         -0.173 %     -0.246 %     -0.244 %     -0.151 %         -0.159 %
q_loaded                  81.0         76.0         74.1         74.6             79.2
q_small_ring              102.8        90.7         88.7         107.3            84.5
aux_weight                0.795        0.797        0.736        0.645            0.940
switch_zero_ps            115.9        44.0         15.0         138.5            -5.7
sndr row, dB              38.59        36.70        35.97        38.51            36.31
weak_signal row, dB       +0.71        -0.81        -2.05        +1.09            -1.68
========================  ===========  ===========  ===========  ===============  ================

"f0 error, impedance peak" is the figure that the f search trims and that the centre-frequency row judges,
with the comparator held in reset; "clocked" is the ring-down with the comparator clocked as in the loop
(f0_clocked_error_pct), which the model takes. The impedance peak is within 0.15 % at all five, and the
clocked centre is outside it at all five, by 0.001 to 0.096 %. At the three locked corners the clocked
figure is within it (README, Results), so the centre-frequency row in the loop is missed at every crossing
and met at the locked corners (signoff/pending, trim-clocked-f0).

Also read here, and listed in signoff/pending: the sndr row reads 36.0 to 38.6 dB (37.1 to 37.4 at the
locked corners), the weak-signal row is missed at three crossings, and q_small_ring, the ring-down Q
between 45 and 20 mV, reads 102.8 at ss_1v71_105 as well as 107.3 at ss_1v71_m40_low, against the own row's
100 (the trim bench, which judges that row, did not run here). The Q search ends at code 123 of 127 at
ff_1v71_105 and 122 at ff_1v89_105_high, inside the range with four and five codes left.

The run of 2026-12-21 with the seven-bit Q trim
-----------------------------------------------

``make crossings LOCKED=1 JOBS=6`` ran the twelve benches at the five crossings and the three locked
corners on commit ff172d1 with a clean working tree at its start and its end, and every run saw the same
netlists. That commit has the seven-bit Q trim above a 0.88 mA fixed tail, the larger tankcm loads and
the Q search that takes the working code on a line through two ring-downs
(doc/failures/tank-q-trim-range.rst). The 96 runs took 49.5 minutes of wall time and 267.1 CPU minutes,
with three schematic-core trim runs beside them for part of the time. Its full tables are in
build/crossings/tables.rst after the same command; the main figures are these:

=============  ===============  =================  ==============  ===============  ================  ==============  ==============  ================
figure         ss_1v71_105      ff_1v71_105        ff_1v89_m40     ss_1v71_m40_low  ff_1v89_105_high  tt              ss_1v71_m40     ff_1v89_105
=============  ===============  =================  ==============  ===============  ================  ==============  ==============  ================
f0 error       +0.083 %         +0.051 %           -0.059 %        +0.049 %         -0.002 %          +0.093 %        +0.115 %        -0.085 %
codes f, q, p  27, 88, 1        27, 119, 6         29, 72, 9       60, 11, 1        3, 120, 8         28, 50, 5       3, 74, 3        59, 80, 9
q_loaded       77.9             76.5               74.6            74.6             76.9              74.9            79.3            74.1
q_small        96.6             91.2               90.1            108.5            81.3              85.5            98.0            90.0
q_fullscale    57.7             61.8               57.3            57.1             66.4              58.9            63.3            55.8
Q step         2.88 %           3.36 %             3.44 %          5.38 %           3.25 %            3.31 %          2.83 %          3.56 %
pair G drop    1.62 %           1.95 %             1.82 %          2.45 %           1.58 %            1.72 %          1.73 %          1.64 %
tank CM error  -13.0 to 0.0 mV  -26.4 to -12.1 mV  2.1 to 10.9 mV  4.1 to 13.0 mV   -19.5 to -6.0 mV  -4.4 to 6.2 mV  3.9 to 11.5 mV  -22.5 to -7.0 mV
DAC Rout       90.6 kOhm        58.1 kOhm          144.8 kOhm      224.9 kOhm       66.5 kOhm         125.6 kOhm      247.4 kOhm      66.1 kOhm
t_powerup_ns   229.2            222.2              281.2           1997             236.1             166.7           381.9           159.7
sa_resolve_ps  279.3            199.4              190.4           295.2            186.8             226.5           295.1           186.8
=============  ===============  =================  ==============  ===============  ================  ==============  ==============  ================

What failed there:

- At ss_1v71_m40_low the trim bench reads a small-signal Q of 108.5 (row at most 100) and a Q step of
  5.38 % (row at most 5 %), and the dacac bench a pair G drop of 2.45 % (row at most 2 %). All three
  are the pair's compression at the cold, low-resistance crossing; four changes to the pair were tried
  and are recorded in doc/failures/tank-pair-compression-cold.rst. They stay in signoff/pending.
- At ss_1v71_m40_low the response bench read the switches 158.3 ps after the DAC current's zero (row
  ±150 ps), with the sine's peak 45 ps after the clock edge: with res and cap low the DAC current lags
  the sine by 64 ps less than at ss_1v71_m40, while the switch path is as slow. The sine is now 25 ps
  later, and the run below reads 133.0 ps there.
- The powerup deck holds q_trim at code 49, where the tank oscillates at ss_1v71_m40_low (its working
  code is 11), so 1997 ns there is not a settling time.
- The size bench prints dac_rout as missed wherever it runs away from ss_1v71_m40; the specification
  states that row at ss_1v71_m40 alone (below).

Every Q search ended inside the range, at codes 11 to 120 of 127, so the Q trim's range is no longer
open. Every other row was met wherever its bench ran.

The trim and response benches again, with the sine 25 ps later
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 6dbc338 puts the sine's peak 70 ps after the clock edge and makes the response bench read the loop
at the trim bench's working codes (doc/timing.rst). Only those two benches use the sine's phase, so they
were run again at all eight corners, ``python3 crossings/run.py --jobs 6 --locked --bench trim`` and then
``--bench response --out build/crossings_resp``, in a clean copy of that commit (42.4 and 31.8 minutes of
wall time, 125.1 and 60.4 CPU minutes; the response runs take the trim runs' searches from
build/shared_runs). Every netlist was the same in all runs.

=============================  ===========  ===========  ===========  ===============  ================  ========  ===========  ===========
figure                         ss_1v71_105  ff_1v71_105  ff_1v89_m40  ss_1v71_m40_low  ff_1v89_105_high  tt        ss_1v71_m40  ff_1v89_105
=============================  ===========  ===========  ===========  ===============  ================  ========  ===========  ===========
switch_zero_ps, sine at 45 ps  145.0        72.9         26.2         158.3            18.3              78.4      89.2         79.8
switch_zero_ps, sine at 70 ps  119.8        47.5         1.1          133.0            -7.0              53.2      64.2         54.4
p_trim code, 45 ps             1            6            9            1                8                 5         3            9
p_trim code, 70 ps             2            9            12           3                10                7         4            12
align_ps, 70 ps                -6.5         +1.9         +2.2         +5.8             -2.1              +6.2      -7.3         -2.3
aux_weight, 70 ps              0.795        0.785        0.758        0.656            0.924             0.763     0.911        0.667
q_code, q_loaded, 70 ps        88, 77.9     119, 76.4    72, 74.6     11, 74.6         120, 76.8         50, 74.9  74, 79.4     80, 74.0
q_small, 70 ps                 96.6         91.1         90.2         108.6            81.2              85.6      98.1         89.9
Q step, 70 ps                  2.88 %       3.35 %       3.44 %       5.38 %           3.25 %            3.32 %    2.84 %       3.56 %
=============================  ===========  ===========  ===========  ===============  ================  ========  ===========  ===========

The switch_timing row is met at every corner, ss_1v71_m40_low included (133.0 ps). At ss_1v71_m40_low the
trim bench still misses q_small (108.6) and q_step (5.38 %), as above. Every other row of the two benches
was met.

The run of 2026-12-21 at commit a2750e7
---------------------------------------

``make crossings JOBS=4`` ran the twelve benches at the five crossings on commit a2750e7 with a clean
working tree, and every run saw the same netlists (the driver's hashes differ nowhere). That commit has the
faster switch driver, R_sum of 181 Ohm, the stiff pair bias and the longer power-up pulse, and the trim,
response and modulator benches share their identical search runs at a corner (keiband/ngspice.py). The
60 runs took 30.1 minutes of wall time and 114.2 CPU minutes, beside three long modulator runs on the
same machine. The tables further down are those of the earlier run and its circuit; this run's full
tables are in build/crossings/tables.rst after ``make crossings``, and its main figures are these:

================  ===========  ===========  ===========  ===============  ================
figure            ss_1v71_105  ff_1v71_105  ff_1v89_m40  ss_1v71_m40_low  ff_1v89_105_high
================  ===========  ===========  ===========  ===============  ================
trim              ran          Q search     ran          Q search         Q search
                               at code 63                at code 0        at code 63
f0 error          -0.105 %                  -0.034 %
q_loaded          70.6                      77.4
q_small           91.6                      96.1
q_fullscale       56.5                      58.4
Q step            3.12 %                    3.82 %
codes f, q, p     28, 57, 1                 29, 47, 9
switch_zero_ps    150.97                    29.7
aux_weight        0.799                     0.755
pair G drop       1.57 %       1.87 %       1.75 %       2.39 %           1.51 %
DAC Rout          90.6 kOhm    58.1 kOhm    144.8 kOhm   224.9 kOhm       66.5 kOhm
t_powerup_ns      236.1        232.6        218.8        (oscillates)     246.5
sa_resolve_ps     279.3        199.4        190.4        295.2            186.8
================  ===========  ===========  ===========  ===============  ================

What failed there:

- The Q trim's range. At ff_1v71_105 and ff_1v89_105_high the Q search ends on q_trim code 63 short of
  the working Q, and at ss_1v71_m40_low it ends on code 0, where the tank is already close to zero net
  loss; trim and response stop with "no code beside the Q answer" and print nothing. The powerup deck,
  which holds q_trim at code 33, finds the tank oscillating at ss_1v71_m40_low (the pair's gate swings
  0.29 V peak to peak to the end of its 2 us), so its 1997 ns there is not a settling time. A Q trim that
  covers these crossings needs a pair tail under the 1.04 mA of code 0 at the cold slow crossing and over
  the 1.67 mA of code 63 at the hot fast ones: a seventh bit at the same 10 uA step with a lower fixed
  part, or a bank that tracks the pair's Gm. Neither is built yet.
- switch_timing at ss_1v71_105: 150.97 ps against 150 ps, down from 196.9 ps in the earlier run. Wider
  buffers behind r1 in the switch driver (8/4 in place of 6/3, timing document) were then taken, and the
  response bench alone at this crossing reads 144.6 ps with them (``signoff sim -j 1
  crossings/crossings.toml response --corner ss_1v71_105 --samples 0``). With that change, at commit
  0c2f4e4, the response bench at ff_1v89_m40 reads 26.2 ps (29.7 before) and aux_weight 0.755, and the
  chain bench at all five crossings (``signoff sim -j 2 crossings/crossings.toml chain --corner ...
  --samples 0``) reads drive_ps 3 to 7 ps lower than in the table above (229.4, 199.5, 166.9, 238.3 and
  177.1 ps in the table's order), with the NMOS switch gates crossing at 1.08 to 1.44 V and the PMOS ones
  at 0.35 to 0.44 V, and comparator_speed met. The other benches do not hold the switch driver.
- pair_compression at ss_1v71_m40_low: 2.39 % against 2 %, as in the earlier run; the pair was not changed.

The specification states dac_rout at 1.71 V, -40 C and the slow corner alone, where it is met (246 kOhm at
ss_1v71_m40, and 224.9 kOhm at ss_1v71_m40_low). At the hot and fast crossings the DAC's Rout falls to
58 to 145 kOhm, which the size bench prints as missed because ``signoff sim --corner`` judges every row at
the corner it is given; it is not a row of the specification there, and the model takes the measured
Rout at each corner.

Every other row was met wherever its bench ran.

The run of 2026-12-20 (earlier circuit)
---------------------------------------

The first run (``make crossings LOCKED=1``) started at 20:04 UTC on commit a6d6540 with 20 files
changed in the working tree, the circuits among them (xschem/captrim.sch, xschem/clkbuf.sch,
xschem/core.sch, spice/keiband.spice and four benches). Those changes were committed during the runs as
1e37769 to 5cf5a37. Circuits were edited while the runs went on, so the runs below did not all see the
same netlists. The driver's netlist hashes show these versions:

=========================  =========================================================  ==============
netlist                    version                                                    in place from
=========================  =========================================================  ==============
clkbuf A                   fixed 3.7 um MIM on the trim node, 1.47 um trim MIMs       before 20:04
clkbuf B                   fixed 5.2 um MIM                                           21:05
clkbuf C                   fixed 5.2 um MIM, 1.2 um trim MIMs                         21:37
clkbuf D                   no fixed MIM, 1.2 um trim MIMs (as in 5cf5a37)             21:41
strongarm a                as in 5cf5a37                                              before 20:04
strongarm b                wider input pair (standard Vt) and tail, not committed     21:18
strongarm c                edited again, not committed                                22:22
core extraction, old       drawn core before the layout was rebuilt                   before 20:04
core extraction, new       drawn core as in 5cf5a37                                   20:43
=========================  =========================================================  ==============

Benches that contain core simulate it from its drawn layout (build/layout/core.gds, capacitance only) and
every other cell from its schematic. In the first run, the trim and response benches at every corner and
powerup at ss_1v71_105, ff_1v71_105 and ff_1v89_m40 had the old core extraction, and the rest had the new
one. Its chain and aperture runs had strongarm a with clkbuf A (chain at ss_1v71_105 and ff_1v71_105) or
clkbuf B (the rest).

Every trim and response run of the first run failed, seven of them by time-out at 20 minutes while the
machine ran at a load average of 12 to 15 on 8 cores. So the two benches were run again at all eight
corners with ``patience = 3`` (second run). In that run, four trim runs (tt, ss_1v71_m40, ss_1v71_105,
ff_1v89_m40) were ended together by a SIGTERM from outside at 21:37:05 (exit -15), and four response runs
stopped in the p_trim search with clkbuf B. The trim bench was run again at those four corners (third run,
clkbuf D, strongarm b), then response at the four corners where the p search had failed, and trim at
ff_1v89_105 (fourth run, clkbuf D, strongarm b). Last, chain and aperture were run again at all eight
corners on clkbuf D and strongarm c (fifth run), because the first run's figures were for netlists that
had since changed.

=====  ======================================  =====  ===========  =========  ==========================
run    benches and corners                     start  wall (min)   CPU (min)  netlists
=====  ======================================  =====  ===========  =========  ==========================
1      all twelve, eight corners               20:04  72.2         172.9      clkbuf A/B, strongarm a
2      trim, response, eight corners           21:17  35.6         70.6       clkbuf B (C), strongarm a/b
3      trim at four corners                    21:46  20.8         67.9       clkbuf D, strongarm b
4      response at four corners, trim at one   22:11  22.8         62.6       clkbuf D, strongarm b
5      chain, aperture, eight corners          22:35  7.4          20.8       clkbuf D, strongarm c
=====  ======================================  =====  ===========  =========  ==========================

CPU time is user plus system time of each run's process tree as the system reports it (``/usr/bin/time``
around the driver). It leaves out the ngspice runs that signoff's time-out or the outside SIGTERM ended,
because those were never reaped inside the tree. They ran for 93 minutes of wall time at a half to two
thirds of a core, so roughly 50 to 60 CPU minutes more. The five runs took 395 CPU minutes that were
counted, over 159 minutes from the first start to the last end.

The tables give, for trim and response, the last run at each corner that printed figures, or else the
last run (the "run" line), for chain and aperture the fifth run, and for every other bench the first.
Response at tt comes from run 2, on clkbuf B and strongarm b, and the other trim and response columns that
ran are on clkbuf D and strongarm b.

Misses and failures
-------------------

At the crossings:

=================  ================  ==========================================================================
bench              corner            outcome
=================  ================  ==========================================================================
trim, response     ff_1v71_105       failed in runs 1 and 2: the Q search ended on q_trim code 63, where the
                                     tank's AC Q is 59.5 against its target of 74
trim, response     ff_1v89_105_high  failed in runs 1 and 2: the Q search ended on code 63, AC Q 52.9
trim, response     ss_1v71_m40_low   failed in runs 1 and 2: the Q search ended on code 0, where the AC Q is
                                     755 (close to zero net loss), and from code 8 up Re Z(f0) is negative
response           ss_1v71_105       switch_timing missed: 196.9 ps (limit -150 to 150 ps)
size               ss_1v71_105       dac_rout missed: 90.4 kOhm (at least 150)
size               ff_1v71_105       dac_rout missed: 58.0 kOhm
size               ff_1v89_m40       dac_rout missed: 144.4 kOhm
size               ff_1v89_105_high  dac_rout missed: 66.3 kOhm
dacac              ss_1v71_m40_low   pair_compression missed: 2.39 % (at most 2 %)
aperture           ss_1v71_m40_low   failed in run 1 (no aperture_ps, see below); printed 70.9 ps in run 5
trim, response     ss_1v71_105,      failed in run 1 by time-out, in run 2 by the SIGTERM (trim) or the p
                   ff_1v89_m40       search (response), and ran in run 3 (trim) and run 4 (response)
=================  ================  ==========================================================================

At the locked corners, for comparison:

=================  ================  ==========================================================================
bench              corner            outcome
=================  ================  ==========================================================================
response           ss_1v71_m40       switch_timing missed (152.5 ps), aux_weight missed (0.969, limit 0.6 to
                                     0.95)
size               tt                dac_rout missed: 125.2 kOhm
size               ff_1v89_105       dac_rout missed: 66.0 kOhm
trim, response     tt, ss_1v71_m40,  failed in run 1 (time-out or p search at code 15) and partly in run 2;
                   ff_1v89_105       ran in runs 2 to 4
=================  ================  ==========================================================================

The AC Q figures of the failed Q searches come from the coarse sweeps of the first Q search in each failed
trim run of run 1 (qsearch1c_CODE.txt in the run folder, read with keiband.tankac.resonance). When the coarse
climb stops on the first or the last code, the fine search holds that code alone, so the bench stops with
"no code beside the Q answer" and prints nothing. At the two hot fast crossings the Q trim cannot reach the
working Q, and at the cold slow crossing with low res and cap the pair already cancels nearly all of the
tank's loss at code 0. The response bench runs the same Q search and fails in the same way. Run 2 gave the
same Q answers with the new core extraction.

The row dac_rout is stated at ss_1v71_m40 alone in the specification. ``signoff sim --corner`` judges every
row at the corner it is given, so the size bench reports it at every corner. It is met at both cold slow
corners (246.3 and 224.2 kOhm) and missed everywhere else, lowest at ff_1v71_105 (58.0 kOhm).

In run 1 the aperture deck at ss_1v71_m40_low found no flip: at the last of its twelve bisection steps the
comparator outputs were still 1.064 and 1.066 V at the read instant, so the deck printed "aperture: no
decision flip found, no figure printed" and no aperture_ps. signoff has no row on that figure and passed the
run, and the driver marked it failed. In run 5, with strongarm c, it printed 70.9 ps.

Every other row was met wherever its bench ran: the eight trim rows, comparator_speed, cm_loop_stability,
tank_cm, bias_startup, dac_bias_startup and gm_in_compression. powerup and captrim carry no rows, and their
figures are given as printed.

Figures
-------

trim
~~~~

==================  ===========  ============  ===========  ===============  ================  =========  ===========  ===========
figure              ss_1v71_105  ff_1v71_105   ff_1v89_m40  ss_1v71_m40_low  ff_1v89_105_high  tt         ss_1v71_m40  ff_1v89_105
==================  ===========  ============  ===========  ===============  ================  =========  ===========  ===========
f0_error_pct        -0.10405     (none)        -0.030919    (none)           (none)            -0.088641  -0.094696    -0.047572
f0_untrimmed_pct    -0.87762     (none)        -0.62949     (none)           (none)            -0.7325    -6.2783      5.323
q_loaded            70.877       (none)        76.316       (none)           (none)            73.744     74.048       75.903
q_small             92.647       (none)        93.473       (none)           (none)            85.057     90.575       93.858
q_fullscale         56.513       (none)        57.932       (none)           (none)            58.754     58.224       59.808
decay_db            16.259       (none)        16.034       (none)           (none)            16.97      16.156       16.209
align_ps            9.0623       (none)        -4.7791      (none)           (none)            1.3791     -4.3549      -0.19436
f_code              28           (none)        29           (none)           (none)            29         4            59
q_code              57           (none)        46           (none)           (none)            28         50           46
p_code              1            (none)        8            (none)           (none)            4          2            8
q_ac                121.39       (none)        123.62       (none)           (none)            106.33     102.42       134.62
f_span_mhz          56.974       (none)        57.795       (none)           (none)            57.627     55.76        58.772
f_step_pct          0.21788      (none)        0.22114      (none)           (none)            0.22044    0.25096      0.18602
ring_error_pct      -0.060818    (none)        0.0028375    (none)           (none)            -0.051746  -0.064745    0.010153
ring_start_v        0.21169      (none)        0.2158       (none)           (none)            0.24856    0.2096       0.228
p_span_ps           212.11       (none)        154.75       (none)           (none)            181.77     274.09       125.44
q_step_pct          3.1332       (none)        3.9019       (none)           (none)            3.7614     3.0469       4.1464
row f0_trimmed      met          NOT MEASURED  met          NOT MEASURED     NOT MEASURED      met        met          met
row q_trimmed       met          NOT MEASURED  met          NOT MEASURED     NOT MEASURED      met        met          met
row no_oscillation  met          NOT MEASURED  met          NOT MEASURED     NOT MEASURED      met        met          met
row alignment       met          NOT MEASURED  met          NOT MEASURED     NOT MEASURED      met        met          met
row q_small         met          NOT MEASURED  met          NOT MEASURED     NOT MEASURED      met        met          met
row q_fullscale     met          NOT MEASURED  met          NOT MEASURED     NOT MEASURED      met        met          met
row q_step          met          NOT MEASURED  met          NOT MEASURED     NOT MEASURED      met        met          met
row ring_frequency  met          NOT MEASURED  met          NOT MEASURED     NOT MEASURED      met        met          met
status              ran          FAILED        ran          FAILED           FAILED            ran        ran          ran
minutes             16.7         1.9           20.8         3.9              2.5               17.4       17.4         22.8
run                 3            2             3            2                2                 3          3            4
==================  ===========  ============  ===========  ===============  ================  =========  ===========  ===========

response
~~~~~~~~

====================  ===========  ============  ===========  ===============  ================  =======  ===========  ===========
figure                ss_1v71_105  ff_1v71_105   ff_1v89_m40  ss_1v71_m40_low  ff_1v89_105_high  tt       ss_1v71_m40  ff_1v89_105
====================  ===========  ============  ===========  ===============  ================  =======  ===========  ===========
ring_mv               32.368       (none)        41.225       (none)           (none)            40.068   27.975       46.364
aux_mv                13.644       (none)        16.484       (none)           (none)            15.997   13.551       16.408
half_ring             0.65528      (none)        0.6298       (none)           (none)            0.63124  0.61466      0.66796
sample_gain           0.87741      (none)        0.78075      (none)           (none)            0.83562  0.84508      0.83729
aux_weight            0.84303      (none)        0.79972      (none)           (none)            0.79849  0.96877      0.70779
ring_phase_ps         -88.678      (none)        -63.564      (none)           (none)            -61.432  -105.22      -48.993
f11_eff               0.20027      (none)        0.25507      (none)           (none)            0.24791  0.17309      0.28686
f21_eff               0.13644      (none)        0.16484      (none)           (none)            0.15997  0.13551      0.16408
first_sum_mv          30.581       (none)        33.141       (none)           (none)            34.502   25.983       39.669
second_sum_mv         -26.04       (none)        -29.884      (none)           (none)            -30.962  -21.419      -36.086
switch_zero_ps        196.88       (none)        48.856       (none)           (none)            -17.77   152.49       84.184
switch_skew_ps        -49.234      (none)        -34.823      (none)           (none)            -39.669  -44.653      -35.025
switch_after_flip_ps  3138.4       (none)        2950.1       (none)           (none)            3031.6   3138.8       2976.5
align_ps              9.0623       (none)        -4.7791      (none)           (none)            1.2021   -4.3549      -0.19436
f_code                28           (none)        29           (none)           (none)            29       4            59
q_code                45           (none)        35           (none)           (none)            20       41           35
p_code                1            (none)        8            (none)           (none)            4        2            8
row switch_timing     MISSED       NOT MEASURED  met          NOT MEASURED     NOT MEASURED      met      MISSED       met
row aux_weight        met          NOT MEASURED  met          NOT MEASURED     NOT MEASURED      met      MISSED       met
status                ran          FAILED        ran          FAILED           FAILED            ran      ran          ran
minutes               16.9         1.6           18.7         3.3              2.0               20.0     17.3         16.6
run                   4            2             4            2                2                 2        4            4
====================  ===========  ============  ===========  ===============  ================  =======  ===========  ===========

chain
~~~~~

====================  ======================  ======================  ======================  ======================  ======================  ======================  ======================  ======================
figure                ss_1v71_105             ff_1v71_105             ff_1v89_m40             ss_1v71_m40_low         ff_1v89_105_high        tt                      ss_1v71_m40             ff_1v89_105
====================  ======================  ======================  ======================  ======================  ======================  ======================  ======================  ======================
ta2                   4.4979e-09              4.498e-09               4.4979e-09              4.4978e-09              4.498e-09               4.4979e-09              4.4978e-09              4.498e-09
tb2                   4.749e-09..4.9613e-09   4.6861e-09..4.8633e-09  4.6537e-09..4.8086e-09  4.7331e-09..4.9096e-09  4.6705e-09..4.8723e-09  4.6945e-09..4.8764e-09  4.7398e-09..5.014e-09   4.665e-09..4.7906e-09
tedge                 8.221e-09..1.1693e-08   8.1581e-09..1.163e-08   8.1257e-09..1.1598e-08  8.2051e-09..1.1677e-08  8.1425e-09..1.1615e-08  8.1665e-09..1.1639e-08  8.2118e-09..1.1684e-08  8.137e-09..1.1609e-08
tres                  8.5003e-09..1.1972e-08  8.3575e-09..1.1829e-08  8.3161e-09..1.1788e-08  8.5003e-09..1.1972e-08  8.3293e-09..1.1801e-08  8.393e-09..1.1865e-08   8.507e-09..1.1979e-08   8.3238e-09..1.1796e-08
ta                    1.0236e-08              1.0094e-08              1.0052e-08              1.0236e-08              1.0065e-08              1.0129e-08              1.0243e-08              1.006e-08
tb                    1.0257e-08              1.0109e-08              1.0062e-08              1.0257e-08              1.0076e-08              1.0143e-08              1.0263e-08              1.0071e-08
tq                    1.2452e-08..1.5046e-08  1.2431e-08..1.5025e-08  1.2415e-08..1.5005e-08  1.2442e-08..1.5033e-08  1.243e-08..1.5019e-08   1.2432e-08..1.5023e-08  1.2454e-08..1.5037e-08  1.2416e-08..1.5014e-08
tck                   1.237e-08..1.4994e-08   1.2355e-08..1.4978e-08  1.2351e-08..1.4967e-08  1.2373e-08..1.4991e-08  1.235e-08..1.4971e-08   1.236e-08..1.4979e-08   1.2373e-08..1.4991e-08  1.235e-08..1.4971e-08
t1                    1.277e-09               1.2141e-09              1.1817e-09              1.2611e-09              1.1985e-09              1.2225e-09              1.2678e-09              1.193e-09
tx                    9.3878e-09..1.9787e-08  9.2791e-09..1.9665e-08  9.206e-09..1.96e-08     9.3735e-09..1.9784e-08  9.2441e-09..1.9623e-08  9.2844e-09..1.9681e-08  9.3968e-09..1.9786e-08  9.2452e-09..1.9624e-08
ty                    9.4133e-09..1.9759e-08  9.3038e-09..1.9643e-08  9.2174e-09..1.9577e-08  9.3945e-09..1.9759e-08  9.2644e-09..1.9601e-08  9.303e-09..1.9658e-08   9.4177e-09..1.9761e-08  9.2655e-09..1.9602e-08
vx                    1.1899..1.5596          1.2466..1.5421          1.2636..1.673           0.99807..1.5558         1.3745..1.6845          1.227..1.6191           0.99868..1.5555         1.3734..1.6852
vy                    0.10267..0.46225        0.14923..0.45496        0.056246..0.43723       0.050387..0.42808       0.1583..0.49147         0.090388..0.46143       0.050617..0.42748       0.15901..0.49178
tq2                   1.4189e-08              1.4168e-08              1.4152e-08              1.4179e-08              1.4167e-08              1.4169e-08              1.4191e-08              1.4154e-08
tdo                   1.449e-08               1.4338e-08              1.429e-08               1.4521e-08              1.431e-08               1.437e-08               1.4565e-08              1.429e-08
q2v                   -0.41539                -0.41789                -0.44276                -0.37051                -0.47827                -0.42954                -0.45445                -0.35648
dov                   3.4348e-05              0.00016867              -9.3535e-07             7.0761e-05              0.00022097              1.716e-05               0.00013841              0.0004118
ic                    -0.00082604             -0.00086241             -0.00092899             -0.00084434             -0.00090981             -0.00087581             -0.00080703             -0.00097998
ik                    -0.00013524             -0.00013703             -0.00014087             -0.00012705             -0.00015358             -0.00013808             -0.00012746             -0.00015312
sa_resolve_ps         279.29                  199.37                  190.4                   295.21                  186.79                  226.46                  295.15                  186.85
l1_tcq_ps             20.78                   15.49                   9.59                    20.37                   10.73                   14.19                   20.21                   10.86
l2_tcq_ps             82.27                   76.7                    65.15                   70.42                   81.21                   73.37                   82.42                   68.06
l3_tcq_ps             51.96                   46.96                   38.31                   42.86                   48.06                   44.03                   46.33                   43.42
l4_tcq_ps             81.27                   75.38                   63.75                   69.2                    80.05                   72                      81.35                   66.72
drive_ps              324.26                  277.64                  223.74                  321.34                  253.81                  268.5                   337.9                   260.49
dn_cross_v            1.1899                  1.2466                  1.2636                  0.99807                 1.3745                  1.227                   0.99868                 1.3734
dp_cross_v            0.46225                 0.45496                 0.43723                 0.42808                 0.49147                 0.46143                 0.42748                 0.49178
dout_ps               301.37                  169.73                  138.07                  341.67                  143.43                  200.85                  373.9                   136.02
clks_delay0_ps        251.16                  188.16                  155.76                  235.36                  172.51                  196.62                  242.07                  166.95
clks_delay15_ps       463.38 and 5 more       365.34 and 5 more       310.69 and 5 more       411.83 and 5 more       374.3 and 5 more        378.51 and 5 more       516.22 and 5 more       292.6 and 5 more
row comparator_speed  met                     met                     met                     met                     met                     met                     met                     met
status                ran                     ran                     ran                     ran                     ran                     ran                     ran                     ran
minutes               3.2                     3.2                     3.2                     3.3                     3.2                     3.0                     3.1                     2.8
====================  ======================  ======================  ======================  ======================  ======================  ======================  ======================  ======================

aperture
~~~~~~~~

=============  =================  =================  =================  ==================  ================  =================  ==================  =================
figure         ss_1v71_105        ff_1v71_105        ff_1v89_m40        ss_1v71_m40_low     ff_1v89_105_high  tt                 ss_1v71_m40         ff_1v89_105
=============  =================  =================  =================  ==================  ================  =================  ==================  =================
tck            6.4853e-09         6.4223e-09         6.3898e-09         6.4693e-09          6.4066e-09        6.4307e-09         6.476e-09           6.4011e-09
vp             0.0011539..1.7149  0.0026563..1.7181  0.0032752..1.9066  0.00079023..1.7165  0.0033017..1.9    0.0017416..1.8074  0.00078522..1.7157  0.0038317..1.9029
vn             0.0011535..1.715   0.0026557..1.7182  0.0032753..1.9066  0.00079493..1.7168  0.0033011..1.9    0.0017409..1.8074  0.00078987..1.716   0.0038301..1.9029
aperture_ps    66.995             43.165             41.995             70.895              40.82             52.545             70.895              40.825
resolution_ps  0.39               0.39               0.39               0.39                0.4               0.39               0.39                0.39
status         ran                ran                ran                ran                 ran               ran                ran                 ran
minutes        1.5                1.5                1.4                1.5                 1.2               1.2                1.2                 1.1
=============  =================  =================  =================  ==================  ================  =================  ==================  =================

powerup
~~~~~~~

============  ===========  ===========  ===========  ===============  ================  =====  ===========  ===========
figure        ss_1v71_105  ff_1v71_105  ff_1v89_m40  ss_1v71_m40_low  ff_1v89_105_high  tt     ss_1v71_m40  ff_1v89_105
============  ===========  ===========  ===========  ===============  ================  =====  ===========  ===========
t_cm_ns       840.3        763.9        631.9        899.3            607.6             760.4  875          722.2
t_dac_ns      118.1        104.2        135.4        145.8            194.4             125    232.6        114.6
t_bias_ns     951.4        888.9        791.7        972.2            784.7             899.3  961.8        864.6
t_pair_ns     1198         1104         1080         1198             1083              1104   1198         1094
t_powerup_ns  1198         1104         1080         1198             1083              1104   1198         1094
status        ran          ran          ran          ran              ran               ran    ran          ran
minutes       6.9          6.4          6.9          7.1              6.6               6.6    6.6          6.5
============  ===========  ===========  ===========  ===============  ================  =====  ===========  ===========

dacpulse
~~~~~~~~

===============  ===========  ===========  ===========  ===============  ================  =======  ===========  ===========
figure           ss_1v71_105  ff_1v71_105  ff_1v89_m40  ss_1v71_m40_low  ff_1v89_105_high  tt       ss_1v71_m40  ff_1v89_105
===============  ===========  ===========  ===========  ===============  ================  =======  ===========  ===========
pn_mismatch_pct  0.63876      0.60883      -0.080894    0.99176          0.21243           0.45546  0.95662      0.053256
peak_to_mean     2.0625       2.0136       2.2035       2.249            2.0523            2.1256   2.5227       1.9246
f0_weight        0.64839      0.63662      0.65865      0.67389          0.63984           0.65395  0.69898      0.61934
centre_ps        42.381       22.734       2.0947       22.984           36.775            20.156   87.143       -6.882
i1_ua            256.18       278.28       293.95       294.39           255.6             277.44   221.83       337.16
i2_ua            22.094       24.138       25.313       25.203           22.143            23.906   18.844       29.249
dacbias_ua       115.63       125.8        133.85       136.27           115.45            125.76   103.96       150.99
centre_p_ps      106.43       76.61        57.54        96.488           90.566            81.241   160.38       49.054
centre_n_ps      -21.665      -31.141      -53.351      -50.521          -17.017           -40.93   13.91        -62.818
peak_to_mean_p   1.9841       1.908        2.1095       2.2059           1.9349            2.0386   2.4938       1.8459
peak_to_mean_n   2.1408       2.1192       2.2974       2.2921           2.1697            2.2127   2.5515       2.0033
status           ran          ran          ran          ran              ran               ran      ran          ran
minutes          5.6          5.5          5.5          5.5              6.0               6.3      6.2          6.4
===============  ===========  ===========  ===========  ===============  ================  =======  ===========  ===========

size
~~~~

==============  ===========  ===========  ===========  ===============  ================  =======  ===========  ===========
figure          ss_1v71_105  ff_1v71_105  ff_1v89_m40  ss_1v71_m40_low  ff_1v89_105_high  tt       ss_1v71_m40  ff_1v89_105
==============  ===========  ===========  ===========  ===============  ================  =======  ===========  ===========
rout_kohm       90.353       57.98        144.38       224.21           66.279            125.23   246.26       65.973
cout_ff         231.9        246.69       216.86       206.46           252.65            221.16   208.7        249.34
cve_ff          6.1334       9.2711       1.7341       4.3952           6.3979            4.033    1.4681       5.9385
gm_ms           -1.9452      -1.9514      -1.9411      -1.9386          -1.9493           -1.9422  -1.9382      -1.9493
gm_loaded_ms    -2.0526      -2.0557      -2.0251      -2.0417          -2.0364           -2.036   -2.0089      -2.0812
gm_pole_ms      -2.0273      -2.0304      -1.9998      -2.0164          -2.0112           -2.0107  -1.9836      -2.0559
pair_g_ms       -2.1168      -1.918       -2.4205      -2.7096          -1.8622           -2.3216  -2.4112      -2.1129
pair_gdrop_pct  1.5743       1.8688       1.7512       2.3904           1.5114            1.6656   1.6842       1.5772
cp_pf           6.5484       6.5305       6.5679       6.5756           6.5274            6.5613   6.5763       6.5312
cp_parallel_pf  6.444        6.4261       6.4634       6.4712           6.423             6.4569   6.4719       6.4268
cp_pole_pf      6.3928       6.3809       6.421        6.4214           6.3793            6.4099   6.4228       6.3823
others_g_us     107.34       104.25       83.972       103.02           87.146            93.825   70.646       131.82
others_c_ff     67.015       60.98        58.326       65.664           59.499            62.774   64.913       60.3
row dac_rout    MISSED       MISSED       MISSED       met              MISSED            MISSED   met          MISSED
status          ran          ran          ran          ran              ran               ran      ran          ran
minutes         1.5          1.8          1.8          1.8              1.7               1.9      1.6          1.5
==============  ===========  ===========  ===========  ===============  ================  =======  ===========  ===========

dacac
~~~~~

====================  ===========  ===========  ===========  ===============  ================  =======  ===========  ===========
figure                ss_1v71_105  ff_1v71_105  ff_1v89_m40  ss_1v71_m40_low  ff_1v89_105_high  tt       ss_1v71_m40  ff_1v89_105
====================  ===========  ===========  ===========  ===============  ================  =======  ===========  ===========
rout_kohm             90.353       57.98        144.38       224.21           66.279            125.23   246.26       65.973
rout_kohm_d1          90.71        58.113       145.25       226.99           66.427            125.9    248.81       66.176
rout_kohm_d0          90.353       57.98        144.38       224.21           66.279            125.23   246.26       65.973
cout_ff               231.9        246.69       216.86       206.46           252.65            221.16   208.7        249.34
cout_ff_d0            231.93       246.72       216.89       206.5            252.68            221.19   208.74       249.37
pair_g_ms             -2.1168      -1.918       -2.4205      -2.7096          -1.8622           -2.3216  -2.4112      -2.1129
cve_ff                6.1334       9.2711       1.7341       4.3952           6.3979            4.033    1.4681       5.9385
pair_g_ms_code0       -1.8292      -1.6194      -2.1087      -2.3732          -1.5903           -2.0187  -2.1506      -1.7752
cve_ff_code0          8.006        10.869       3.819        6.4189           8.2528            6.0494   3.851        7.418
pair_g_ms_code63      -2.3445      -2.1712      -2.6877      -2.9749          -2.0948           -2.5669  -2.6214      -2.3929
cve_ff_code63         5.4352       9.3949       1.0109       3.5003           6.2258            3.2144   0.57141      5.3394
pair_gdrop_pct        1.5743       1.8688       1.7512       2.3903           1.5114            1.6656   1.6842       1.5772
itank_ma_code0        1.6867       1.7351       1.641        1.5432           1.7861            1.6621   1.6246       1.6985
itank_ma_code33       1.6777       1.7241       1.6299       1.5349           1.7744            1.6524   1.6151       1.6882
itank_ma_code63       1.6614       1.7042       1.6089       1.5194           1.7527            1.6343   1.5985       1.6684
itank_delta_pct       -1.5006      -1.7832      -1.9561      -1.5442          -1.8717           -1.6737  -1.6053      -1.7762
row pair_compression  met          met          met          MISSED           met               met      met          met
status                ran          ran          ran          ran              ran               ran      ran          ran
minutes               1.2          1.2          1.2          1.3              1.2               1.5      1.5          1.4
====================  ===========  ===========  ===========  ===============  ================  =======  ===========  ===========

captrim
~~~~~~~

===============  ===========  ===========  ===========  ===============  ================  ======  ===========  ===========
figure           ss_1v71_105  ff_1v71_105  ff_1v89_m40  ss_1v71_m40_low  ff_1v89_105_high  tt      ss_1v71_m40  ff_1v89_105
===============  ===========  ===========  ===========  ===============  ================  ======  ===========  ===========
c_code0_pf       5.5494       5.5387       5.5419       4.9108           6.2276            5.5426  6.252        4.8872
c_code63_pf      7.3429       7.3433       7.3438       6.4283           8.3241            7.3435  8.3243       6.4282
lsb_ff           28.47        28.65        28.6         24.09            33.27             28.59   32.89        24.47
span_pf          1.7935       1.8047       1.8019       1.5174           2.0965            1.801   2.0723       1.541
largest_step_ff  28.47        28.65        28.6         24.09            33.28             28.59   32.9         24.47
q_bank63         36.711       44.325       66.919       59.874           41.232            49.727  45.36        54.631
status           ran          ran          ran          ran              ran               ran     ran          ran
minutes          0.1          0.1          0.1          0.1              0.1               0.1     0.1          0.1
===============  ===========  ===========  ===========  ===============  ================  ======  ===========  ===========

cmloop
~~~~~~

=====================  =====================  ======================  ======================  ======================  ======================  ======================  ======================  ======================
figure                 ss_1v71_105            ff_1v71_105             ff_1v89_m40             ss_1v71_m40_low         ff_1v89_105_high        tt                      ss_1v71_m40             ff_1v89_105
=====================  =====================  ======================  ======================  ======================  ======================  ======================  ======================  ======================
vcm_v                  0.8449..0.85173        0.83447..0.84209        0.94932..0.95411        0.86..0.86478           0.93108..0.93838        0.89861..0.90431        0.86034..0.86444        0.92772..0.93601
vcm_err_mv             -10.102..-3.265        -20.53..-12.909         4.3196..9.1094          5.004..9.7796           -13.916..-6.6182        -1.3874..4.3087         5.3368..9.4443          -17.285..-8.9918
ugf                    3.067e+07..3.6552e+07  2.8182e+07..3.4197e+07  3.2344e+07..3.9957e+07  4.0779e+07..4.9694e+07  2.5605e+07..3.1214e+07  3.3819e+07..4.1332e+07  2.8838e+07..3.4824e+07  3.7351e+07..4.5369e+07
ph_ugf                 -86.523..-79.486       -81.738..-74.74         -90.767..-81.424        -94.15..-84.957         -84.096..-76.837        -90.228..-81.74         -93.597..-84.797        -83.952..-76.608
pm_deg                 93.477..100.51         98.262..105.26          89.233..98.576          85.85..95.043           95.904..103.16          89.772..98.26           86.403..95.203          96.048..103.39
ugf_mhz                30.67..36.552          28.182..34.197          32.344..39.957          40.779..49.694          25.605..31.214          33.819..41.332          28.838..34.824          37.351..45.369
t_dc_db                23.128..23.139         22.406..22.456          25.829..25.916          26.382..26.451          23.751..23.757          25.516..25.569          26.916..27.04           22.769..22.809
row cm_loop_stability  met                    met                     met                     met                     met                     met                     met                     met
row tank_cm            met                    met                     met                     met                     met                     met                     met                     met
status                 ran                    ran                     ran                     ran                     ran                     ran                     ran                     ran
minutes                0.5                    0.4                     0.9                     0.5                     0.4                     0.4                     0.6                     0.4
=====================  =====================  ======================  ======================  ======================  ======================  ======================  ======================  ======================

startup
~~~~~~~

====================  ===========  ===========  ===========  ===============  ================  ==========  ===========  ===========
figure                ss_1v71_105  ff_1v71_105  ff_1v89_m40  ss_1v71_m40_low  ff_1v89_105_high  tt          ss_1v71_m40  ff_1v89_105
====================  ===========  ===========  ===========  ===============  ================  ==========  ===========  ===========
i_ramp                2.5153e-05   2.1783e-05   1.5226e-05   2.1152e-05       1.8459e-05        1.9883e-05  1.3821e-05   2.915e-05
i_kick                2.5153e-05   2.1783e-05   1.5226e-05   2.1152e-05       1.8459e-05        1.9883e-05  1.3821e-05   2.915e-05
v_dac_ramp            0.087722     0.098378     0.099382     0.087173         0.10031           0.093731    0.08735      0.099997
v_dac_kick            0.087722     0.098378     0.099382     0.087173         0.10031           0.093731    0.08735      0.099997
bias_pct              100          100          100          100              100               100         100          100
bias_ua               25.153       21.783       15.226       21.152           18.459            19.883      13.821       29.15
dac_pct               100          100          100          100              100               100         100          100
row bias_startup      met          met          met          met              met               met         met          met
row dac_bias_startup  met          met          met          met              met               met         met          met
status                ran          ran          ran          ran              ran               ran         ran          ran
minutes               0.1          0.1          0.1          0.1              0.1               0.1         0.1          0.1
====================  ===========  ===========  ===========  ===============  ================  ==========  ===========  ===========

gmin
~~~~

=====================  ==============  ==============  ==============  ===============  ================  ==============  ==============  ==============
figure                 ss_1v71_105     ff_1v71_105     ff_1v89_m40     ss_1v71_m40_low  ff_1v89_105_high  tt              ss_1v71_m40     ff_1v89_105
=====================  ==============  ==============  ==============  ===============  ================  ==============  ==============  ==============
i_tail_ma              0.71271         0.70458         0.69749         0.69867          0.7151            0.70763         0.69867         0.7151
gm_ms                  1.3527          1.3609          1.6429          1.7203           1.3086            1.5014          1.5334          1.4493
gout_us                43.419          47.818          51.398          52.291           44.525            47.012          42.441          53.69
cout_ff                22.617          20.641          20.373          22.588           20.424            21.488          22.481          20.454
comp_db_m6             -0.06099        -0.064167       -0.085263       -0.098534        -0.054365         -0.071681       -0.069285       -0.074251
vin_mv                 69.545..139.09  69.573..139.14  69.544..139.09  69.443..138.89   69.618..139.24    69.541..139.08  69.568..139.13  69.509..139.02
comp_db_0              -0.25202        -0.26539        -0.36284        -0.41904         -0.22449          -0.30058        -0.29343        -0.30744
row gm_in_compression  met             met             met             met              met               met             met             met
status                 ran             ran             ran             ran              ran               ran             ran             ran
minutes                0.2             0.2             0.2             0.2              0.2               0.2             0.1             0.1
=====================  ==============  ==============  ==============  ===============  ================  ==============  ==============  ==============
