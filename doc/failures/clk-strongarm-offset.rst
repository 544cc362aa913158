StrongARM offset too large
==========================

The first StrongARM had an LVT input pair of W = 6, L = 0.25 um and cross-coupled pairs of W = 2,
L = 0.15 um. Its offset was estimated in a private deck with the kit's tt_mm mismatch models: the
comparator alone, clocked from an ideal 50 ps edge, with a differential input ramp of 0.36 mV per ns,
reading the input at the first positive decision. Sixteen seeds gave a standard deviation of 7.9 mV, so
3 sigma was about 24 mV against the 10 mV budget.

The minimum-length cross-coupled devices (0.3 um2 each) and the small input pair were taken to be the
cause. A first larger version (pair W = 10, L = 0.5 um, cross pairs W = 4, L = 0.3 um) gave 3.6 mV, but
it resolved a 1 mV input in 491 ps at ss_1v71_m40 against 400 ps. It also showed -4.4 mV with mismatch
switched off, because the W = 1 um reset PMOS no longer cleared the larger internal nodes within half a
period.

The second StrongARM had a W = 10, L = 0.35 um LVT pair, W = 3, L = 0.2 um cross-coupled pairs, a
W = 8 um tail and W = 2 um reset devices. The private deck gave a standard deviation of 3.8 mV over
sixteen seeds. The project's own row then measured it: the offset bench over 40 samples at tt (schematic)
gave a mean of -0.31 mV and a standard deviation of 4.97 mV, so mean and 3 sigma spanned -15.2 to
+14.6 mV and the row failed.

What sets the offset
--------------------

We shifted the threshold of one device at a time by 5 mV, with a DC source in series with its gate and
mismatch switched off, and read the offset from a copy of the offset bench at tt. Each shift, times the
kit's threshold sigma for that device, gives its share. For the second StrongARM:

========================  ======================  ==========================  ===========
device                    offset per mV of Vt     kit Vt sigma, one device    share
========================  ======================  ==========================  ===========
input pair, LVT 10/0.35   1.00                    2.92 mV                     4.12 mV
cross NMOS 3/0.2          0.16                    6.50 mV                     1.47 mV
cross PMOS 3/0.2          under 0.01              7.56 mV                     0.05 mV
reset and inverters       under 0.01                                          0.1 mV
========================  ======================  ==========================  ===========

The pair set almost all of it. The kit's threshold mismatch is 5.456 mV um for nfet_01v8_lvt and
3.356 mV um for nfet_01v8, but the nfet_01v8 model multiplies its draw by a geometry factor, which is
1.18 for W = 28, L = 0.3 um and 1.50 for W = 3, L = 0.2 um. Even so, a regular-Vt pair of W = 28, L = 0.3 um
has 0.73 times the threshold sigma of an LVT pair of the same size. It is slower at 0.855 V common mode, so its
integration phase is longer and the sampling instant moves later.

Attempts
--------

Each figure below is from the chain and aperture benches at ss_1v71_m40 (schematic), with the clkbuf of
the second StrongARM, unless it says otherwise.

- A regular-Vt pair of the old size (W = 10, L = 0.35 um) took 446 ps to resolve.
- A regular-Vt pair of W = 24, L = 0.25 um with a W = 12 um tail resolved in 346 ps, but the offset bench
  over 40 samples at tt gave a mean of -0.73 mV and a standard deviation of 2.91 mV (3 sigma reached
  -9.45 mV). The first estimate had left out the geometry factor.
- Cross-coupled NMOS of W = 4, L = 0.3 um took 411 to 416 ps to resolve.
- An LVT pair of three times the old area (W = 21, L = 0.5 um) resolved in 322 ps with a 51.8 ps
  aperture, but the threshold shifts gave a standard deviation of 2.6 mV (2.4 mV from the pair alone),
  which leaves no margin at three times the input capacitance. It was not run over 40 samples.
- A regular-Vt pair of W = 28, L = 0.3 um with regular-Vt cross NMOS of W = 4, L = 0.2 um, a W = 12 um
  regular-Vt tail and W = 3, L = 0.15 um cross PMOS met the row (standard deviation 2.39 mV, mean and
  3 sigma from -7.75 to +6.57 mV at tt, 40 samples), but its sampling instant came 39 ps later than the
  second StrongARM's at ss_1v71_m40 (clks delay plus aperture), about four p_trim codes.
- With W = 1 um reset devices on xp and xn, the aperture came back to 55 ps, but the comparator kept a
  memory of its last decision (see StrongARM reset memory).

The StrongARM now
-----------------

================  ===========  ========  =========  ================================================
device            type         W (um)    L (um)     reason
================  ===========  ========  =========  ================================================
tail              LVT          12        0.15       turns on early in the clks edge
input pair        regular Vt   28        0.3        8.4 um2 each for offset
cross NMOS        LVT          4         0.2        regeneration speed; shares 0.8 mV of the offset
cross PMOS        regular Vt   3         0.15       speed; its offset barely reaches the input
reset, four       PMOS         2         0.15       clears xp and xn within half a period at ss
================  ===========  ========  =========  ================================================

The threshold shifts give a standard deviation of 2.10 mV (1.94 mV from the pair, 0.82 mV from the cross
NMOS). The LVT tail and cross NMOS change which random draw each device takes, so the 40 samples below
are another draw from those of the attempts.

The figures below come from the offset, chain and aperture benches (schematic) with the clkbuf as it
stood at the time. The clks delays come from a copy of the chain bench's deck with the clkbuf of the
second StrongARM, so that they show this block alone. Offsets are over 40 samples. The offset with
mismatch switched off (``--samples 0``) was -0.007 mV at all three corners, half a step of the
bisection.

=====================================  ===============  ===============  ===============
figure                                 tt               ss_1v71_m40      ff_1v89_105
=====================================  ===============  ===============  ===============
offset mean, mV                        +0.25            +0.24            +0.25
offset standard deviation, mV          1.93             1.90             1.98
mean and 3 sigma, mV                   -5.55 to +6.04   -5.46 to +5.94   -5.68 to +6.17
worst sample, mV                       -5.63            -5.44            -5.79
sa_resolve_ps (was)                    226 (237)        295 (371)        187 (190)
aperture_ps (was)                      52.5 (43.9)      70.9 (55.3)      40.8 (37.7)
clks_delay0_ps (was)                   324.5 (316.6)    430.8 (421.9)    256.9 (249.2)
clks_delay15_ps (was)                  429.1 (420.9)    587.4 (578.2)    331.0 (322.9)
=====================================  ===============  ===============  ===============

The sampling instant comes 16 ps later at tt, 25 ps at ss_1v71_m40 and 10 ps at ff_1v89_105, that is 2.4,
2.4 and 2.1 mean p_trim steps of that clkbuf. The input pair's gate area went from 3.5 to
8.4 um2 on each of sump and sumn, and the clocked gate width from 16 to 20 um. The chain's supply current
at tt went from 0.823 to 0.869 mA.

The chain bench drives the comparator at a common mode of 0.9 V, while the tank sits at vdd/2. At 0.855 V
and ss_1v71_m40, a copy of the chain bench's deck resolves in 357 ps (387 ps for the second StrongARM).
