Latch-up distance inside the arrays
===================================

With taps only in the guard ring around each half, the middle of the N source array and the N cascodes
were more than 15 um from a p-tap, and Magic's full rules reported 35 areas (LU.2). The ring cannot come
closer without splitting the array.

A tap row in local interconnect now runs across each source array between the transistors and the group
source tracks, joined to the ring at both ends, so the metal1 tracks can cross it. A metal1 tap strip lies
between the N switches and cascodes, an n-tap strip between the P switches and cascodes, and a p-tap row
between the Q row and the dump row.
