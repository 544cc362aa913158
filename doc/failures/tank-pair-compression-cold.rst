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
