Q trim too coarse, then out of range at the slow corner
=======================================================

The first Q trim had a 1.5 % step of the nominal tail (18 uA), which is about 20 uS of pair conductance, or
13 % of the net tank conductance at a working Q of 78. The ideal loop (make loop) asks for a step under 5 %
of the working Q at every corner, about 11 uS at ff_1v89_105.

The bank now sits in its own leaf, qtrim, with mirror units of W = 1, L = 0.25 um (a quarter of the gate
area of the first units, so the mirror gate node also charges faster at power-up). A first version with an
8 uA LSB above a 0.93 mA fixed tail gave steps of 7.7, 6.7 and 8.6 uS at tt, ss_1v71_m40 and ff_1v89_105
(dacac bench, schematic), but the Q search at ss_1v71_m40 ran to code 63 with an AC Q of 84 against the
106 it wanted (trim bench, schematic). Read against the dacac figures at the codes that the searches
chose, the slow corner needs about 0.3 mS more pair conductance than tt. Where that loss comes from was not
separated further.

The bank now has a 1.04 mA fixed tail and a 10 uA LSB. The dacac bench reads steps of 8.8, 7.5 and 9.9 uS,
and the trim bench (schematic core) chose codes 22, 45 and 37 at tt, ss_1v71_m40 and ff_1v89_105, with
one step moving the working Q by 3.7, 2.9 and 3.8 %. A fixed 65-unit dump keeps the tank current within
1 % of the first circuit's.

Out of range at the crossed corners
-----------------------------------

The crossed corners of doc/crossings.rst took the six-bit bank past both of its ends (``make crossings`` at
commit a2750e7). At ff_1v71_105 and ff_1v89_105_high the Q search ended on code 63 short of the working Q,
and at ss_1v71_m40_low it ended on code 0 with the tank near zero net loss; trim and response printed
nothing there. Read from the first Q search's AC sweeps of that run, the tank needed a pair tail of
about 0.9 mA at ss_1v71_m40_low and about 1.9 mA at ff_1v89_105_high, against the bank's 1.04 to 1.67 mA.

The cause is the pair's conductance per unit of tail current, not the bias. The dacac bench's tank
current at code 0 moves by only -14 to -1 % from its nominal 1.80 mA over the eight corners, but the
pair's G at code 0 is 2.37 mS at ss_1v71_m40_low and 1.59 mS at ff_1v89_105_high (dacac bench, drawn
core, six-bit bank, make crossings at a2750e7). Cold and
low resistance raise it, heat and high resistance lower it, so the tail that gives one working Q spans
more than a factor of two. A step of 10 uA is as coarse as the 5 % Q-step row allows at ff_1v89_105, so
no six-bit bank covers that span.

The bank now has seven bits (q_trim[6:0], where the plan had six) at the same 10 uA step, above a fixed
0.88 mA tail: 0.88 to 2.15 mA. The fixed dump is 20 uA (10 units, from 65), only to keep the dump pair
on at code 127. The tank current at code 0 rises from 1.80 to 2.17 mA (nominal), so the fixed PMOS loads
of tankcm grow from W = 200 to 235 um. With the 0.78 mA first try below and the loads left at 200 um, the
cmloop bench read the tank common mode 50.8 mV under vdd/2 at tt (row ±50 mV), because the CM loop's
steered loads could not supply the extra current. The larger loads hold the tank common mode within -4.4 to +6.2 mV at tt and
-19.5 to -6.0 mV at ff_1v89_105_high over both ends of the Q trim (cmloop bench). The benches that hold a
Q code without a search (dacac, dacpulse, powerup) use code 49, the 1.37 mA that the six-bit bank gave
at its code 33. The Q search looks at every 16th code, interpolates 1/Q between the two codes that
enclose the target and sweeps three codes either side, widening while the answer lies on the edge; it
fails when it ends on code 0 with Q still above the target or on code 127 with Q still below it
(keiband/trim.py, tests/test_trim.py).

The first Q sweeps of the seven-bit bank showed code 64 equal to code 0: the AC sweep altered only six
trim pins per code, a width written into tankac.py. The trim words' widths now live in one table
(keiband/stimulus.py, BITS), which every deck and sweep reads.

A first try at a 0.78 mA fixed tail ended the second Q search on codes 124 and 125 at ff_1v71_105 and
ff_1v89_105_high (``signoff sim -j 1 crossings/crossings.toml trim --corner C --samples 0``, drawn core).
With 0.88 mA, ``make crossings LOCKED=1`` at commit ff172d1 ran the trim bench at all eight corners, and
every Q search ended inside the range:

================  ======  ========  ===========  =======  ==========
corner            q_code  q_loaded  q_small      Q step   q_fullscale
================  ======  ========  ===========  =======  ==========
tt                50      74.9      85.5         3.31 %   58.9
ss_1v71_m40       74      79.3      98.0         2.83 %   63.3
ff_1v89_105       80      74.1      90.1         3.56 %   55.8
ss_1v71_105       88      77.9      96.6         2.88 %   57.7
ff_1v71_105       119     76.5      91.2         3.36 %   61.8
ff_1v89_m40       72      74.6      90.1         3.44 %   57.3
ss_1v71_m40_low   11      74.6      108.5        5.38 %   57.1
ff_1v89_105_high  120     76.9      81.3         3.25 %   66.4
================  ======  ========  ===========  =======  ==========

The codes run from 11 to 120 of 127. At ss_1v71_m40_low the small-signal Q and the Q step miss their
rows; that is the pair's compression at that crossing (doc/failures/tank-pair-compression-cold.rst), not
the range.

The first ring-down, at the code of the first AC search, also gave the working Q poorly: the conductance
that the ring-down adds to the AC figure shrinks as the tail grows, so the second search landed at a
working Q of 81 at ss_1v71_m40, with a small-signal Q of 101.5 (trim bench before ff172d1). The searches
now run a second short ring-down at the second search's code and take the code where a line through the
two ring-downs' 1/Q meets the target (keiband/searches.py, tests/test_trim.py); the working Qs above lie
within 74 to 79 for the target of 74.
