* Off-core tank coil: 20 nH differential, centre tap, Q 8 at 432 MHz
* Two coupled halves, each 6.25 nH with k = 0.6, so lp to ln is 2 x 6.25n x 1.6 = 20 nH.
* The whole series loss is w0 L / Q = 54.29 / 8 = 6.786 Ohm, split between the halves.
.subckt coil lp ln lct
lhalfp lp midp 6.25n
rhalfp midp lct 3.393
lhalfn lct midn 6.25n
rhalfn midn ln 3.393
kcoil lhalfp lhalfn 0.6
.ends coil
