Frequency trim out of range at the fast corner
==============================================

With the fixed capacitor at 5.40 pF, as planned, the trim bench found code 11 at ss_1v71_m40 and code 36
at tt, but ran out of bank at ff_1v89_105: code 63 left the tank 0.83% above 432 MHz against the 0.15%
limit. The loads on the tank (DAC, pair, gm_in, tankcm, wiring) together came out smaller than the 0.5 pF
budget at the fast corner, where the MIMs are also 15% low, while the slow corner kept 11 codes to spare.

Balancing the spare codes of the two corners asks for about 220 fF more of fixed capacitance. The fixed
halves are now 18.43 um squares (5.61 pF in all, captrim bench at tt), which moves the tt code down by about
eight codes and leaves a few codes of margin at both ends.
