Working Q short of its target, small-signal Q near 100
======================================================

With the working Q target raised from 50 to 78 (make loop), the Q search scaled its AC target by the ratio
of the first ring-down Q to the AC Q, as it did for 50. The trim bench (schematic core) then settled at a
working Q of 72.0, 72.6 and 68.5 at tt, ss_1v71_m40 and ff_1v89_105. The ring-down adds loss (pair
compression and the switching DAC) that is close to constant in conductance, not in ratio, so the ratio
rule undershoots at a high target.

The same runs gave a small-signal Q (45 to 20 mV of swing, DAC switching) of 85.7, 93.7 and 82.3. Scaled to
a working Q of 78, the slow corner would reach about 101, above the 40 to 100 window that the working,
small-signal and full-scale Q must all keep.

The Q search now adds the measured loss as a conductance (1/Q_ring - 1/Q_ac) to find its second AC target,
and the working target is 74. The ideal loop's lowest tone at Q 74 and aux weight 0.8 lies between its
figures at 70 and 80 (40.9 and 41.7 dB in doc/loop.rst).
