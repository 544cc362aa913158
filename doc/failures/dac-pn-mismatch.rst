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

Read-window sensitivity
-----------------------

The dacpulse deck reads four pulses after its settling time. One mismatch sample (tt, drawn core) read
1.334, 1.506, 1.252 and 1.618 % with the four pulses at periods 64, 96, 116 and 166 (one-off runs of the
deck that signoff wrote, with its stop time changed), although the DAC's gate bias had settled within
0.15 mV by period 100. So a sample's figure carries up to about 0.37 % from where it is read, which is
close to the margin of the 40-sample statistic (2.67 % against 3 %, CI run at commit 8c70edc). The deck
now reads periods 116 to 119 with a 20 ps step limit, to keep CI's CPU time down; the same sample read
1.252 % with a 10 ps limit and 1.206 % with 20 ps. The cause of the window sensitivity is not found yet.

