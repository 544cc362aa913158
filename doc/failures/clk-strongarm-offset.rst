StrongARM offset too large
==========================

The first StrongARM had an LVT input pair of W = 6, L = 0.25 um and cross-coupled pairs of W = 2,
L = 0.15 um. Its offset was estimated in a private deck with the kit's tt_mm mismatch models: the
comparator alone, clocked from an ideal 50 ps edge, with a differential input ramp of 0.36 mV per ns,
reading the input at the first positive decision. Sixteen seeds gave a standard deviation of 7.9 mV, so
3 sigma was about 24 mV against the 10 mV budget. This is not a project bench, and no row of the
project measures offset yet.

The minimum-length cross-coupled devices (0.3 um2 each) and the small input pair were the cause. A first
larger version (pair W = 10, L = 0.5 um, cross pairs W = 4, L = 0.3 um) gave 3.6 mV, but it resolved a
1 mV input in 491 ps at ss_1v71_m40 against 400 ps. It also showed -4.4 mV with mismatch switched off,
because the W = 1 um reset PMOS no longer cleared the larger internal nodes within half a period.

The StrongARM now has a W = 10, L = 0.35 um pair, W = 3, L = 0.2 um cross-coupled pairs, a W = 8 um
tail and W = 2 um reset devices. The same deck gives -0.6 mV without mismatch (one ramp step) and a
standard deviation of 3.8 mV over sixteen seeds (3 sigma about 11 mV, still just above budget), and the
chain bench prints sa_resolve_ps = 370 at ss_1v71_m40.
