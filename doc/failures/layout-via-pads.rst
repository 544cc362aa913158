Via pads closer than the metal rules
====================================

Three small errors came from via pads drawn one by one. Two risers on the same tp track, 0.5 um apart, left
their metal2 pads 0.1 um apart (met2.2): a metal2 bar now joins them. A via2 and via3 stack on its own had a
metal3 pad of 0.18 um² against 0.24 um² (met3.6): the via3 pad is now 0.5 um square. A vss stack on the
ring came within 0.06 um of the via1 of a dummy strap (via.2) and was moved 2 um along the ring.
