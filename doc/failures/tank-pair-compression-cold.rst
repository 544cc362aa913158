Q pair compressing at the cold, low-resistance crossing
=======================================================

The pair's large-signal G at 0.1 V falls by 2.39 % from its small-signal value at ss_1v71_m40_low, against
the 2 % of the pair_compression row (dacac bench, drawn core, ``make crossings`` at commit a2750e7). Every
locked corner and the other crossings read 1.51 to 1.87 %. There the cold raises the pair's transconductance
per unit of current and the low resistance shortens its degeneration, so the tank needs the least tail
current of any corner while each device is driven hardest against it.

With the seven-bit Q trim (doc/failures/tank-q-trim-range.rst) the dacac bench reads 2.45 % there at the
same 1.37 mA tail (code 49), and the trim bench runs at that crossing, where the compression shows in its
Q rows. At code 11, the tail of 0.99 mA that gives the working Q, the tank works at Q 74.6 near 0.1 V and
57.1 from full scale down, but its small-signal Q with the input off is 108.5 against the 100 of the
q_small row, and one Q step moves the working Q by 5.38 % against 5 % (``make crossings LOCKED=1`` at
commit ff172d1, doc/crossings.rst).

Attempts
--------

Each was run with the dacac bench on the schematic core at three corners,
``signoff sim -j 1 crossings/crossings.toml dacac --corner C --samples 0 --schematic``, in a copy of commit
7f1fcaf with only the change named (six-bit bank, code 33). The schematic core reads 2.47 % at
ss_1v71_m40_low where the drawn core reads 2.39 %. G is the pair's small-signal conductance at code 33.

=======================================  ===============  ======  ================  ==========================
change in the core                       ss_1v71_m40_low  tt      ff_1v89_105_high  G against the first circuit
=======================================  ===============  ======  ================  ==========================
none                                     2.47 %           1.72 %  1.53 %            2.76, 2.36, 1.90 mS
1. RQ and RDU L 1 to 1.25 um             2.15 %           1.50 %  1.40 %            -5 %, -5 %, -6 %
2. RQ and RDU L 1 to 1.5 um              1.89 %           1.32 %  1.29 %            -9 %, -10 %, -10 %
3. MQ and MDU W 96 to 72 um              2.28 %           1.61 %  1.45 %            -3 %, -3 %, -2 %
4. both W 72 um and L 1.25 um            2.00 %           1.41 %  1.33 %            -7.5 % at each
=======================================  ===============  ======  ================  ==========================

Only the second meets the row, and it costs a tenth of the pair's G at every corner. The hot fast crossings
already take the seven-bit bank to code 119 and 120 of 127 (2.07 and 2.08 mA). The dacac bench's G at the six-bit
bank's two ends gives G rising as about the 0.58th power of the tail at ff_1v89_105_high, so a tenth less G
needs about 1.18 times the tail there, near 2.45 mA, beyond the bank's 2.15 mA; a coarser step would break
the 5 % Q-step row at ff_1v89_105. None of the four was therefore taken into the drawn core, and the row
stays open at this crossing with its best figure on the drawn core, 2.39 % (2.45 % with the seven-bit
bank), and with it the q_small and q_step rows there.

What would close it is a pair whose G per unit of current moves less with temperature and resistance, so
that the bank's range can pay for more degeneration: a tail that rises with temperature (a PTAT part in
the fixed tail), or degeneration large enough that G follows 1/R. Neither is built.

A Widlar share in the fixed tail
--------------------------------

The fifth attempt paired the second change above (RQ and RDU L 1 to 1.5 um) with a share of the fixed tail
meant to rise with temperature, so that the hot crossings could pay for the lost G. The share is a Widlar
source in qtrim: 1000 units of W = 1, L = 0.25 um on the mirror gate node, with a res_high_po of W = 2,
L = 1 um in its source, beside the unchanged 0.88 mA mirror. Its current is the step between the 2 uA
units of the mirror diode and its own, over that resistor. It adds about 0.22 mA at tt.

The dacac bench ran on the schematic core,
``signoff sim -j 1 crossings/crossings.toml dacac --corner C --samples 0 --schematic``, in copies of
commit c9b942d with and without the change (seven-bit bank, code 49).

================  =========  ============  ==========  ===========  ============  ===============
corner            change     G drop 0.1 V  G code 49   G code 0     G code 127    tank I, code 0
================  =========  ============  ==========  ===========  ============  ===============
ss_1v71_m40_low   none       2.53 %        2.716 mS    2.194 mS     3.312 mS      1.846 mA
ss_1v71_m40_low   attempt    1.36 %        2.625 mS    2.284 mS     3.056 mS      2.066 mA
tt                none       1.77 %        2.311 mS    1.848 mS     2.862 mS      1.984 mA
tt                attempt    1.01 %        2.210 mS    1.904 mS     2.615 mS      2.199 mA
ff_1v89_105_high  none       1.60 %        1.831 mS    1.428 mS     2.353 mS      2.127 mA
ff_1v89_105_high  attempt    1.13 %        1.739 mS    1.469 mS     2.132 mS      2.340 mA
================  =========  ============  ==========  ===========  ============  ===============

The compression row is met with room at all three, partly because code 49 now carries 0.22 mA more.
The share does not rise with temperature where it matters, though. The tank current at code 0 grows by
0.220, 0.215 and 0.213 mA at ss_1v71_m40_low, tt and ff_1v89_105_high. The step across the source
resistor does grow from the cold to the hot crossing (83 to 98 mV in an operating point of qtrim alone,
a scratch deck outside signoff), but the resistor grows more, from 306 to 424 Ohm, because these two
crossings pair the cold with low resistance and the heat with high resistance. Any share of the form
voltage over poly resistance meets the same spread, and the mirror diode's 2 uA units sit in moderate
inversion, where the step is far from proportional to temperature.

The top of the bank then falls short at ff_1v89_105_high. There the Q search ended at code 120, about
1.93 mA of real tail with the bias block's 18.5 uA (startup bench, crossings run at ff172d1), which the
dacac figures above put at about 2.21 mS of pair G. With the change the largest real tail there is about
0.93 × 2.15 + 0.21 = 2.21 mA, and G read as a power of the tail between codes 0 and 127 gives about
2.07 mS, 7 % short. Closing that gap takes about 0.34 mA more share, which would lift the code-0 tail at
ss_1v71_m40_low from about 1.16 mA to 1.5 mA, above the 1.23 mA that its working Q needs by the same
reading. These are estimates from the dacac bench's G against tail, not trim runs. The trim bench was
not run, because the estimate put ff_1v89_105_high past code 127. The attempt was not taken, and the
row stays open at this crossing.

A share that would help must grow with poly resistance as well as with temperature, or the pair's G must
be tied to a resistor (a constant-G bias of the pair itself), so that the working tail moves with what
the tank needs rather than against it.
