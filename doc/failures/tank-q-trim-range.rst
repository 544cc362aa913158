Q trim too coarse, then out of range at the slow corner
=======================================================

The first Q trim had a 1.5 % step of the nominal tail (18 uA), which is about 20 uS of pair conductance, or
13 % of the net tank conductance at a working Q of 78. The ideal loop (make loop) asks for a step under 5 %
of the working Q at every corner, about 11 uS at ff_1v89_105.

The bank now sits in its own leaf, qtrim, with mirror units of W = 1, L = 0.25 um (a quarter of the gate
area of the first units, so the mirror gate node also charges faster at power-up). A first version with an
8 uA LSB above a 0.93 mA fixed tail gave steps of 7.7, 6.7 and 8.6 uS at tt, ss_1v71_m40 and ff_1v89_105
(dacac bench, schematic), but the Q search at ss_1v71_m40 ran to code 63 with an AC Q of 84 against the
106 it wanted (trim bench, schematic). Read against the dacac figures at the codes that the searches
chose, the slow corner needs about 0.3 mS more pair conductance than tt. Where that loss comes from was not
separated further.

The bank now has a 1.04 mA fixed tail and a 10 uA LSB. The dacac bench reads steps of 8.8, 7.5 and 9.9 uS,
and the trim bench (schematic core) chose codes 22, 45 and 37 at tt, ss_1v71_m40 and ff_1v89_105, with
one step moving the working Q by 3.7, 2.9 and 3.8 %. A fixed 65-unit dump keeps the tank current within
1 % of the first circuit's.
