P/N amplitude mismatch at the edge of its limit
===============================================

The specification holds the DAC's positive-to-negative amplitude mismatch within 3% at 3 sigma before
trim. The dacpulse bench reads it from the charge of a positive and a negative pulse, and the row takes
the mean plus and less three standard deviations over 40 mismatch samples at tt.

Three versions of the DAC bias have been run so far, all with the same source fingers in the core:

.. list-table::
   :header-rows: 1

   * - DAC bias
     - samples
     - mean
     - sigma
     - mean less 3 sigma
   * - first cut, 11 uA reference
     - seeds 1 to 40 (signoff sim)
     - -0.56 %
     - 0.78 %
     - -2.91 %
   * - first cut, 11 uA reference
     - seeds 41 to 80 (private deck)
     - not recorded
     - 0.89 %
     - -3.58 %
   * - 2.8 uA reference, faster power-up
     - seeds 1 to 40 (signoff sim)
     - not recorded
     - 1.08 %
     - -3.95 %
   * - full-size reference, faster power-up
     - seeds 1 to 40 (signoff run)
     - -0.51 %
     - 0.86 %
     - -3.08 %
   * - the same, every degeneration unit its own instance, drawn core extracted (now)
     - seeds 1 to 40 (CI run at commit 5cf5a37)
     - +0.36 %
     - 0.77 %
     - -1.94 % (mean and 3 sigma +2.66 %)

The first cut passed on one draw of 40 samples and failed on the next, so it was never inside the limit
with margin. The spread comes from the P and N source fingers and their degeneration resistors, whose
mismatch sets each pulse's amplitude directly, and from the replica fingers that set the gate levels.
A smaller reference made it worse.

The first four versions drew each group of degeneration resistors as one instance with m = 7, and ngspice
gives all copies of one instance a single mismatch draw, so each sample moved seven units as one. With
every unit its own instance, as the core is drawn, the 40 samples give mean less 3 sigma of -1.94 % and
mean plus 3 sigma of +2.66 %, inside the 3 % limit with no added area. The margin on the positive side is
about 0.3 %.
