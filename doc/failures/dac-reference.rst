DAC reference start-up and spread
=================================

A beta multiplier with a resistor across its diode was tried first, to add a Vgs/R share to its PTAT
current. The resistor holds the diode node low at small currents, so the circuit has a second stable
state near zero current. In an operating-point check at ss_1v71_m40 (a private deck, not a project bench)
the reference settled there and every DAC current was zero. A start-up device released by the cascode
level did not help, because that level rises as soon as the kick itself flows.

The plain beta multiplier with a leak start-up started at every corner, but the DAC finger drop I R moved
by -30 % and +36 % between ss_1v71_m40 and ff_1v89_105, which swings the modulation depth far outside 90
to 110 %.

The reference is now the threshold step between an nfet_01v8 diode and an equal nfet_01v8_lvt device with
a res_high_po in its source, so I RS is close to the threshold difference. Its start-up leak is a long
PMOS whose gate is the diode node, so it fades once the reference runs. The PMOS mirror went from L =
0.25 um to 1 um, because its drain voltages differ between the two sides. The finger drop is now 0.155 V
at tt, 0.138 V at ss_1v71_m40 and 0.175 V at ff_1v89_105 (operating point, private deck), and the
reference starts from a 200 ns supply ramp with all nodes at zero.
