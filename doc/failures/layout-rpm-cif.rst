RPM layer of the gate-resistor snakes
=====================================

With the two 300 um gate resistors placed as generated cells, Magic ended the GDS output with "1 problems
occurred": a CIF error in the top cell, layer RPM, "parent and child disagree on CIF", along the top edge of
RQB1. The RPM layer is grown with a minimum width, and Magic computes it differently for the snake alone
and for the snake clipped to the area where the top cell's wiring meets it. Moving the snakes 1 um away
from the ring did not change it.

The snakes are now flattened into the top cell right after they are generated. Magic then reports no
problem, the extracted length stays 300 um and LVS and both DRC decks still pass.
