dn and dnb crossing low at the slow corner
==========================================

The DAC's NMOS switch gates dn and dnb must cross above vdd/2 so that each source keeps a path while the
switches move. The buffer chain in the switch driver gives one rail one inverter earlier than the other,
and the late edge is corrected by a weak pull-down on the early output. With that pull-down at
W = 0.42, L = 0.3 um the chain bench gave dn_cross_v = 0.71 V at ss_1v71_m40, below vdd/2 (0.855 V),
although tt gave 0.92 V.

At ss_1v71_m40 the PMOS is weaker against the NMOS than at tt, so the rising edge no longer led the
falling one by enough to cover the inverter skew.

The pull-down on the early output is now longer, and the crossing is checked at every corner. The values
of the current design are in the chain bench output (dn_cross_v, dp_cross_v).
