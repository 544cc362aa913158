Gate contacts of short multi-finger devices
===========================================

At L = 0.15 um the kit's generator cannot put a poly contact on every finger at both ends, so it contacts
the even gates at the bottom and the odd gates at the top. A two-finger switch then had a single gate pad
at each end, and Magic reported 21 metal1 pads under the 0.083 um² minimum area (met1.6). The fingers were
also joined only through the metal that we would add.

Every multi-finger device at L = 0.15 now gets a poly bar across all its gates at both ends and a metal1
strap over each bar. For the PMOS devices the first bar started 0.155 um past the diffusion, where the
uncontacted gates end at 0.13 um, and Magic reported 66 error areas of poly closer than 0.21 um (poly.2). The PMOS bars
now start at 0.13 um, on the gate ends.
