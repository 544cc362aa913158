StrongARM reset memory
======================

The reset PMOS on xp and xn of the StrongARM are clocked by clks, so they load the clock buffer and fight
the tail current until they turn off late in the clks edge. Narrowing them from W = 2 to W = 1 um moved
the aperture at ss_1v71_m40 from 71 back to 55 ps, but xp and xn no longer reached vdd within half a
period. They still differed by 44 mV just before the next edge, in the direction of the last decision.

The offset bench cannot see this. It holds its input fixed, so every decision before the one it reads
has the same sign, and the offset with mismatch switched off stayed at zero. We used a private deck at
ss_1v71_m40 with the common mode at vdd/2: a 20 mV differential input for one cycle, then a small input
of the opposite sign, whose threshold was bisected for both signs of the large one. The difference of the
two thresholds is the memory.

==================  ================================  ==========================
xp, xn reset W      xp less xn, 150 ps before clks    threshold difference
==================  ================================  ==========================
1 um                44 mV                             1.94 mV
1.5 um              2.9 mV                            0.08 mV
2 um                0.11 mV                           under 0.006 mV (one step)
==================  ================================  ==========================

The reset devices stay at W = 2 um. The same deck gives under 0.006 mV at tt and ff_1v89_105 too.
