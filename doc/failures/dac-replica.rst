Replica and array mean currents apart
=====================================

The gate levels are set by replica fingers that carry the mean current with the sine present. In the
first version the N replica that set vgn had its drain on the decoupled loop node, near 0.9 V, while the
array drains sat near 0.35 V. With the sine applied the array fingers dropped into triode near the pulse
peak and the replica did not, so the array carried 11 % less than the replica and the P and N pulse
charges differed by -11 % in dacpulse at tt.

We moved the absolute setting to a single P finger and made the P and N replica branch a series stack of
four P fingers, their cascode and four N fingers with their cascode, so the two see the same mean current
by construction. The replica cascodes use the array's cascode gates and current density. One more
difference remained, because the array's P cascode works into a saturated PMOS switch and the replica's
did not. A copy of the closed P switch (gate at 0 V, scaled width) between the replica cascode and the
loop node brought pn_mismatch_pct in dacpulse from -1.20 % to -0.62 % at tt and from -3.03 % to -0.77 %
at ss_1v71_m40.
