p_trim step too large
=====================

In the first clock buffer the trim node was driven by a small inverter (W = 1 / 0.5 um) and loaded by the
four switched MIM capacitors. The chain bench at tt printed a step of 22 ps and a span of 331 ps for
p_trim codes 0 to 15, nearly three times the 8 ps step we want, and the base delay from the clk pin to
clks was 287 ps.

The step is the switched capacitance times the resistance that charges it, and the small inverter is
about 4 kOhm at tt and much more at ss_1v71_m40, where the PMOS threshold is close to 1 V.

The trim node is now driven by a strong inverter (W = 6 / 3 um) through a res_high_po of about
1.5 kOhm (W = 1, L = 4 um), so the poly resistor carries most of the delay. The chain bench at tt now
prints 8.9 ps a step, a 133 ps span and a 181 ps base delay. The step still follows the corner, from
6.0 ps at ff_1v89_105 to 13.6 ps at ss_1v71_m40, and every step stays positive at the three corners.
