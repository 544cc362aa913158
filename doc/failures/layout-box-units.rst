Box coordinates in the wrong unit
=================================

Magic prints the box after every ``box`` command with coordinates, which made the layout log thousands of
lines long. Switching to ``box values`` drew every strap, track and ring at twice its size, because
``box values`` reads lambda (10 nm) and not the 5 nm internal unit: signoff's DRC failed 62 items and the
extraction found tp and tn shorted to the substrate net.

layout/core.tcl now sets ``units internal`` first, converts every coordinate with a helper that refuses a
value off the 5 nm grid, and places the generated cells with explicit ``um`` coordinates.
