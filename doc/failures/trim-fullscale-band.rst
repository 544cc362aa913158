Ring-down too small for the full-scale Q
========================================

The trim bench fits Q in three bands of the ring-down envelope. The first full-scale band ran from 0.165
to 0.11 V, and at ff_1v89_105 it held fewer than three of the 4-period windows. A larger input burst did not
help: at ss_1v71_m40 and ff_1v89_105 the input transconductor compresses, and the ring-down started at
0.148 and 0.162 V whatever the burst.

The full-scale fit now runs from the first window after the burst (0.20 to 0.24 V at the three corners,
trim bench, schematic core) down to 85 mV, and the bench fails if that first window lies under the
0.135 V full-scale swing.
