P and N sinusoidal amplitudes apart
===================================

The specification holds the positive-to-negative amplitude mismatch of the sinusoidal DAC within 3 % at 3
sigma before trim. The dacpulse bench first read it from the charge of one positive and one negative pulse.
That charge is the source's mean current times the period, which the DAC reference sets with the sine
present, so the bench could not see the sinusoidal amplitude at all. It read -1.98 % and +2.69 % at 3
sigma over 40 samples at tt while the sources' fundamentals at fs were 6 to 15 % apart at every corner
before any mismatch.

Fault
-----

The bench now follows each source's own current over eight periods after the reference has settled (the P
source feeds tp in one data state and tn in the other) and takes its fundamental at fs. On the circuit
before the fix it read (``signoff sim signoff/keiband.toml dacpulse --corner C --samples 0``, drawn core):

========================  =========  ===========  ===========
figure                    tt         ss_1v71_m40  ff_1v89_105
========================  =========  ===========  ===========
fundamental, P less N     -11.5 %    -6.3 %       -14.2 %
pulse charge, P less N    +0.35 %    +0.84 %      -0.08 %
432 MHz content, P less N -4.6 %     -2.1 %       -6.1 %
========================  =========  ===========  ===========

Cause
-----

Three effects add up. Scratch runs with the data held static and the sine's fundamental read on every
node (``ngspice`` on the decks that signoff wrote, not project benches) separated them:

- The sine on the P gates was 8 to 9 % smaller than on the N gates at every corner, because the P gates
  carry twice the gate area behind a smaller coupling MIM (36 um against 40 um).
- The P and N units were both pushed into triode near the current's peak. The cascode levels left the
  units' drains about as low as their sources at the peak (at ss_1v71_m40 0.0 V for N and -0.02 V for P,
  schematic core), while the N cascode itself held 0.47 V. How deep each unit went into triode moved with
  process and temperature, differently for P and N.
- The ratio of the degenerated P and N transconductances moves with temperature. With ideal gate drive and
  ample drain voltage, one unit of each (6/0.5 and 12/0.5, 12 uA mean, 38 squares of degeneration) read a
  P less N fundamental of -3.6 % at ss_1v71_m40 and -7.7 % at ff_1v89_105. The degeneration is only about
  gm R = 1.5 at the available 0.15 V of drop. Neither 9.6 to 14.7 uA of mean current nor twice the
  resistance narrowed that spread.

Attempts
--------

Each line below is the fundamental, P less N, at tt, ss_1v71_m40 and ff_1v89_105, nominal, on the
schematic core unless it says extracted.

1. The gate drive alone. The schematic circuit read -15.5, -9.6 and -17.3 % with the P gate sine 7.4, 8.5
   and 7.5 % below the N one. Taken out of the gate ratio, the transconductance part spreads over 7.7 %
   between the corners, so no size of the coupling MIMs brings all three within 3 %.
2. The units out of triode, by lifting vcn by 0.2 V and lowering vcp by 0.12 V (ideal sources in the
   scratch deck): -17.7, -14.4 and -18.9 %. The spread fell to 4.5 %, the device part of attempt 1, still
   too wide to centre.
3. Unit geometry. A search of one P and one N unit over W and L (ideal drive) found N 3/1 with P 6/0.5 or
   6/0.75 within 0.8 % over tt, ss_1v71_m40, ff_1v89_105 and tt, ss and ff at -40, 27 and 105 C. In the
   DAC, with the cascode levels of attempt 2, P units of 6 to 12 um at L = 0.75 spread 1.3 to 3.4 % over
   the three corners, and the shorter P (L = 0.5 or 0.6) 4.7 to 8.6 %. P 10/0.75 with a 58 um coupling MIM
   read -2.1, -0.6 and -0.2 %.

Fix
---

- The N units are 3/1 (were 6/0.5) and the P units 10/0.75 (were 12/0.5), in the core and in the
  reference's replicas, with the same degeneration as before. The gate areas are 3 and 7.5 um².
- The cascode levels move by a res_high_po in series with each level's diode in dacbias: 100 squares
  lift vcn by about 0.2 V and 48 squares lower vcp by about 0.12 V. They follow the reference current, so
  the shift tracks the ideal one of attempt 2 within 16 mV (schematic core).
- The P coupling MIM is 47 um, set on the extracted core, where the P source gains about 4.5 % against the
  schematic.
- The P units' longer gate makes the P current lag more. The DAC pulse's centre moves 16 ps later at tt,
  29 ps later at ff_1v89_105 and 8 ps earlier at ss_1v71_m40 (dacpulse, nominal), and p_trim ran past
  code 15 at the fast corner. The sine now peaks 50 ps after the clock edge instead of 70 ps
  (doc/timing.rst).

With the fix the dacpulse bench reads, extracted, over 40 mismatch samples (``signoff sim
signoff/keiband.toml dacpulse --corner C``, with ``--samples 40`` at the slow and fast corners, on the
tree of the fix):

=====================================  ================  ================  ================
fundamental, P less N                  tt                ss_1v71_m40       ff_1v89_105
=====================================  ================  ================  ================
mean                                   -0.74 %           +1.03 %           -0.02 %
sigma                                  0.59 %            0.54 %            0.48 %
mean less and plus 3 sigma             -2.51, +1.02 %    -0.59, +2.66 %    -1.46, +1.42 %
=====================================  ================  ================  ================

The sigma was about 0.8 % before. The project's row dac_pn_mismatch_corners draws the 40 samples at the
slow and fast corners too, beside the specification's row at tt. The CI figures are in the README.
