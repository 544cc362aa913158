Loop locked in a full-scale limit cycle
=======================================

The first whole-circuit run (modulator bench, tt) gave a bitstream of 0011 repeated, a tone of +1.3 dBFS
and a tank swing of 0.25 V, where 0.1 V is planned. The switch driver was wired to the inverse of the
decision, so that a comparator input with sump above sumn pushed current out of lp, as in an ordinary
low-pass loop that subtracts its feedback.

That sign is wrong for this loop. The FIRDAC coefficients match the sampled loop to z^-2 / (1 + z^-2)
("Using Finite Impulse Response Feedback DACs to design Sigma-Delta modulators based on LC filters",
Section III.B), with both coefficients positive, so a decision of +1 must
add +1 to the quantizer input two periods later. The tank's sampled ringing then alternates and does the
work of the subtraction. A behavioural check of the two signs in numpy gave a -6.02 dBFS tone and 48 dB
SNDR for the right one, and a quantizer input that grew without bound for the other.

The top level now drives the switch driver with the decision itself: sump above sumn pushes current into
lp. The second run at tt read -8.1 dBFS with a tank peak of 0.099 V.
