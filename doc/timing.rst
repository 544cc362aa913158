Switch timing and sampling instant
==================================

The DAC current of one decision is I0 (1 + cos ws t) between two zeros of the current, and the comparator
samples at its peak. Two instants therefore matter. The comparator must sample on the pulse centre, which
the p_trim search sets at each corner to within half a step. The DAC switches should move at the zero of
the current, half a period earlier, so that clock jitter and switching glitches carry little charge. Both
follow the clock pin: the sampling instant through the clock buffer's clks path and the StrongARM's
aperture, the switches through the latch clocks, L4 and the switch driver. The sine sets where the current
peaks, because the current lags the sine's voltage by the gate network of the sources.

The response decks print the switch instant less the current's zero (switch_zero_ps), measured in the
loop's own latch chain with the comparator sampling at the p_trim code found at that corner. They were
the response bench of their own until commit 1ada65c, and the modulator and model benches now run them
in their model fit; the switch_timing row reads the modulator bench's figure. The runs named below as
the response bench's are of that earlier bench, whose decks were the same.

Attempt: a later sine and a fixed delay in clks
-----------------------------------------------

The first circuit's switches moved 129 ps after the current's zero at tt (response bench, schematic core,
sine peak 45 ps after the clock edge). The sine was moved 130 ps later, with a fixed MIM on the clock
buffer's trim node to delay clks by as much, so that p_trim would stay mid-range. At tt this worked: the
response bench read switch_zero_ps = -17.7 and the p search took code 8 (drawn core). At ff_1v89_105 the p
search then ran past code 15.

The fixed delay is an RC delay (a poly resistor and a MIM driven by an inverter), so it grows by about 45 %
at ss_1v71_m40 (slow devices, res and cap high) and shrinks by about 28 % at ff_1v89_105, while the DAC
current's lag that it has to follow moves by only +66 and -27 ps. Counted in p_trim steps, the slow corner
then wants a code under 0 whenever the fast one stays under 15. The chain bench with the fixed MIM read a
clks delay at code 0 of 481, 359 and 282 ps at ss, tt and ff, against 224, 182 and 155 ps without it.

The fixed MIM is gone and the sine is back at 45 ps after the clock edge. The p_trim capacitors and their
switches are 1.5 times larger (about 10 ps a step at tt), because the drawn core's DAC current lags about
20 ps more than the schematic's and the fast corner needed a code past 15 even so.

A faster switch driver
----------------------

With the sine at 45 ps the response bench read the switches 113.5 ps after the current's zero at tt,
152.5 ps at ss_1v71_m40 and 84.1 ps at ff_1v89_105 (signoff sim at commit 5cf5a37, drawn core), so the
row was open at the slow corner, and the crossing ss_1v71_105 read 196.9 ps (doc/crossings.rst). The
switch path after L4 took 378 ps at tt and 422 ps at ss_1v71_m40 from L4's output crossing to the later
of the two switch-gate crossings, read on the chain deck's circuit with its latch and switch loads (a
one-off ngspice run of the deck that ``signoff sim ... chain`` wrote, cut to its last transient; all its
cells schematic). Of that,
the level-shifting comparator's output y took 127 ps at ss and the small inverter behind it another 128
ps: the comparator ran on 120 uA from a 7-square tail resistor, and its 2/1 inverter switched slowly on
y's partial swing.

The tail resistor is now 2 squares (about 290 uA at tt), the pair and the mirror 3 um instead of 4 (a
wider pair or mirror only loaded the mirror's gate node more, and was slower), and the inverter on y
4/2 instead of 2/1. The same cut run reads 315, 338 and 313 ps from L4 to the switches at tt, ss_1v71_m40
and ff_1v89_105. Taking one inverter out of the path (dnb and dp from r1, with the inputs swapped) gained
only 5 ps more at ss, because r1 then carries all the load, and was not kept. The supply current of the
chain rises by 78 uA at tt.

The response bench (``signoff sim signoff/keiband.toml response --corner C``, drawn core, the new
StrongARM, R_sum 181 Ohm) then read switch_zero_ps of 82.7 ps at tt, 97.3 ps at ss_1v71_m40 and 80.7 ps
at ff_1v89_105, and with the wider buffers below, in the CI run of commit 881bdf4, 78.4, 89.2 and 79.8 ps.
The switch_timing row (±150 ps) is met at every corner; the ±60 ps goal is not.

The sine 25 ps later
--------------------

At the crossing ss_1v71_m40_low the response bench read the switches 158.3 ps after the current's zero
(``make crossings LOCKED=1`` at commit ff172d1). There res and cap are low, so the DAC current lags the
sine by 273 ps where ss_1v71_m40 gives 338 ps, while the switch path is as slow as at ss_1v71_m40
(switch_after_flip_ps 3080.7 and 3075.9 ps). Every corner read between 18.3 and 158.3 ps, so the whole
spread lay on the late side of the zero, and the p_trim search ended on code 1 at ss_1v71_m40_low and
ss_1v71_105 and on code 9 at the fast corners.

The sine's peak now lies 70 ps after the clock edge instead of 45 ps (keiband/stimulus.py, README pin
table). That moves the current's zero and the DAC pulse's centre 25 ps later at every corner, so the
switches read 25 ps nearer the zero and p_trim takes two to three codes more, as the earlier, 130 ps
attempt above did without running off the range. The trim and response benches at all eight corners
(``python3 crossings/run.py --locked --bench trim`` and ``--bench response``, commit 6dbc338, drawn core)
read:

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

The 45 ps lines come from ``make crossings LOCKED=1`` at ff172d1, whose response bench still read the loop
at the code of the first AC Q search; from 6dbc338 on it reads it at the trim bench's working codes. The
switch_timing row (±150 ps) was then met at all eight corners, with 133.0 ps at ss_1v71_m40_low the
largest, and the ±60 ps goal at tt, ff_1v89_105 and four crossings. p_trim ran from code 2 to 12 of its
1 to 14.

The sine 20 ps earlier
----------------------

The DAC's source units changed to equalise the P and N amplitudes (doc/failures/dac-pn-mismatch.rst), and
the longer P gate makes the P current lag more. The DAC pulse's centre moved 16 ps later at tt, 29 ps
later at ff_1v89_105 and 8 ps earlier at ss_1v71_m40, and with the sine at 70 ps the p search at the fast
corner ran past code 15. The sine now peaks 50 ps after the clock edge. The trim and modulator benches
(``signoff sim signoff/keiband.toml trim`` and ``modulator --corner C``, drawn core, on the tree of that
change) read:

===================  ========  ===========  ===========
figure               tt        ss_1v71_m40  ff_1v89_105
===================  ========  ===========  ===========
p_trim code          6         3            13
align_ps             -3.2      +6.8         -2.7
switch_zero_ps       57.6      92.5         45.7
aux_weight           0.765     0.904        0.670
===================  ========  ===========  ===========

The switch_timing row is met at the three corners and the ±60 ps goal at tt and ff_1v89_105. The five
crossings of the table above were not rerun with the new source units.

What is left
------------

Before the sine moved, the switches moved 78 to 89 ps after the current's zero at the three corners,
against the ±60 ps goal. At the crossing ss_1v71_105 they moved 150.97 ps after it (make crossings at
commit a2750e7), just outside the row. On
the chain deck's circuit (the same one-off cut run) buffers of 8/4 in place of 6/3 behind r1 (M7 to M10)
gain 3.5, 6.5 and 0 ps at tt, ss_1v71_m40 and ff_1v89_105, and 5 ps at ss_1v71_105, where other sizings
gained less; they are now in the switch driver, and the response bench at ss_1v71_105 reads 144.6 ps
(``signoff sim -j 1 crossings/crossings.toml response --corner ss_1v71_105 --samples 0``). A larger step
needs a complementary level shifter, so that dn and dnb come from paths of equal depth and r3 leaves the
path. The rest of the path is L4's own clock-to-output time (81 ps at ss_1v71_m40, chain bench) and the swdrv's three
inverter stages into the 18 um NMOS and 54 um PMOS switch gates. The ideal loop shows no loss from a
late switch at the working Q of 74: its lowest tone reads 40.9, 41.5 and 42.4 dB for switches 0, 110 and
200 ps after the zero (``python3 -m keiband.idealloop --q 74 --aux 0.8 --cycles 16384 --switch-offset
0.063``, and 0 and 0.115). The script holds no clock jitter and no switching glitch, which are what a late
switch lets into the charge.
