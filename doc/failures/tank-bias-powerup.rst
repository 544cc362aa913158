Main bias slow to start from a fast supply ramp
===============================================

With the supply ramped from zero in 10 ns (powerup bench), the main reference only began to conduct about 100 ns after
the ramp and reached its final current near 200 ns at tt, ss_1v71_m40 and ff_1v89_105. The start-up device was too weak
to lift ng far, and the sense device, already half on at that ng, held the start-up node near 1.45 V against the long
pull-up. So M2 discharged pg with about 20 uA, while the nine PMOS of the mirror put about 1.8 pF on pg.

The start-up device is now W 4 um, L 0.5 um, the sense device W 0.42 um so that it releases the start-up node only near
the final ng, and a 128 fF MIM lifts the start-up node with a fast ramp. The mirror PMOS went from W 24 um, L 1 um to
W 18 um, L 0.75 um, the same W/L with 56 % of the gate area. The bias output ibias_gm then settles about 70 ns after the
ramp at tt and 100 ns at ss_1v71_m40, against 180 and 260 ns before (powerup bench waveforms). The shorter mirror costs
some output resistance: into 1.31 V at ss_1v71_m40 an output gives 3.1 % less than into 0.8 V, against 2.2 % before.
