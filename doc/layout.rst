Core layout
===========

The cell ``core`` holds the DAC switching core, R_sum and the Q-enhancement pair with its dump pair,
coupling capacitors, gate resistors and power-up switches. The q_trim tail bank is the separate leaf
``qtrim`` and stays schematic. layout/core.tcl draws the cell in Magic with the kit's own device generators
(``magic::gencell`` on the ``sky130::`` procedures) and writes build/layout/core.gds. Every device comes
from a generator (the two gate-resistor snakes are flattened into the top cell once generated), and the
script places them and draws the poly bars, straps, tracks, taps and rings.

.. image:: core_layout.png
   :width: 45%

Floorplan
---------

The tank axis is the vertical line x = 0. Everything that belongs to tp sits on the left and everything
that belongs to tn on the right, so the two halves are mirror images. From top to bottom:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - region (y, um)
     - contents
   * - 53 to 98
     - P degeneration resistors (27 columns, res_high_po W = 1, L = 38) in their own p-tap ring, vdd rail
       over the far ends
   * - 4 to 52
     - n-well with an n-tap ring: P source array (27 columns, W = 10, L = 0.75), P cascodes MCP (two
       halves) with MCPA between them, P switches MSP1, MSPA1 | MSPA2, MSP2
   * - -4 to 4
     - band with the tp | tn and sump | sumn tracks; RSUMP and RSUMN lie across them at x = -16 and +16
   * - -79 to -4
     - p-tap ring: N switches, N cascodes MCN (two halves) with MCNA, N source array (W = 3, L = 1) and
       its resistors, vss rail over the far ends
   * - -116 to -79
     - p-tap ring: tail resistors RQ1, RQ2, the Q row, the dump row, dump resistors RDU1, RDU2; CQ2 and
       CQ1 (30 um squares) outside the ring, left and right
   * - -141 to -116
     - gate resistors RQB2 and RQB1 (300 um snakes), CDV (20 um square) under CQ2, power-up switches
       MNU1, MNU2 in a p-tap ring and MPU1, MPU2 in an n-well below them

Metal1 straps the devices, metal2 runs vertically (risers from combs over the strips), metal3 runs
horizontally (buses and tracks), and metal4 carries the tank lines from the band down to the pair and the
capacitor top plates (x = -31.4 and +31.4), vdd (x = -28 and +28, over the ring sides) and vss (x = -29.6
and +29.6). The cell is 132.9 um by 247.3 um, 32 859 um² (signoff figure core.area_um2).

Matching
--------

Each source array is one row of 27 columns at a 2 um pitch. A column is one unit transistor and its own
degeneration resistor, drawn as separate instances so that each has its own mismatch. Columns 0, 1, 25
and 26 are dummies with every terminal on the rail. The 23 live units are numbered 0 to 22 from the left:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - device
     - live positions
     - centroid
   * - MN1 / MP1
     - 0 to 4, 6, 7
     - 3.29
   * - MN2 / MP2
     - 8 to 14
     - 11
   * - MN3 / MP3
     - 15, 16, 18 to 22
     - 18.71
   * - MNA / MPA
     - 5, 17
     - 11

The main units together and the aux pair share the centroid 11, the array's centre, so a linear gradient
along the row leaves the aux to main ratio unchanged. MN1 and MN3 are mirror images and their sum is
centred too. Each main group's seven sources are joined on a metal1 track, the aux sources on a second
one. The P array is the same with W = 12 and sits in the n-well.

The Q row holds MQ1 (A) and MQ2 (B) in units of four fingers (W = 6, L = 0.15), in the order
dummy A B B A B A A B dummy. Both devices have their centroid on the axis, and the row mirrored about the
axis is the same row with A and B swapped, which is the tp/tn symmetry. The dump row under it repeats the
pattern with MDU1 and MDU2, so each dump unit sits under the Q unit whose drain it shares. A p-tap row
lies between the two rows.

The switches, cascode halves, R_sum, CQ1/CQ2, MNU/MPU and the tank lines are mirrored about the axis.
What is not mirrored: the unit transistors of the arrays all face the same way (source on the left),
RQB1 and RQB2 are the same snake turned by 180 degrees rather than mirrored, CDV sits on the left only, and
the single-ended bias and control ports leave on the left.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - port
     - layer
     - place (x, y in um)
   * - tp, tn
     - metal4
     - tank lines at x = -31.4 and +31.4
   * - sump, sumn
     - metal3
     - band track ends, (-33, -0.9) and (33, -0.9)
   * - dnb, dn; dp, dpb
     - metal3
     - (-33, -13.6), (33, -13.6); (-33, 17.6), (33, 17.6)
   * - vgn, vcn, vcp, vgp
     - metal3
     - x = -33 at y = -25.5, -22.5, 31.7, 34.8
   * - tail, ibias, pu, pub; dump
     - metal3
     - x = -33 at y = -82.5, -106.6, -130.2, -136.4; (33, -114)
   * - vdd, vss
     - metal4
     - supply lines at x = -28 and x = -29.6

Results
-------

``signoff run signoff/core.toml`` (configuration of kind analog, C-only extraction) gives SIGNOFF PASS:
no error in the kit's KLayout deck or in Magic's full rules, and the extracted netlist matches
build/xschem/core.spice in devices, sizes and wiring. Antenna rules are not run.

The DAC's differential output resistance and capacitance at 432 MHz come from the coreac bench
(benches/coreac.sp), which holds the core alone. The bias gates are fed from ideal sources at the levels
that dacbias gives at each corner (their mean over eight periods with the sine present and the data
held, a scratch run on the dacpulse deck's circuit, not a bench) through 10 kOhm, the
Q pair is off, and the worse of the two data states is printed. Only ss_1v71_m40 is judged, at least
150 kOhm, as in the specification.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - view
     - tt
     - ss_1v71_m40
     - ff_1v89_105
   * - rout_kohm
     - extracted
     - 126.5
     - 222.5
     - 41.0
   * - rout_kohm
     - schematic
     - 138.3
     - 239.4
     - 48.0
   * - cout_ff
     - extracted
     - 228.7
     - 213.6
     - 267.1
   * - cout_ff
     - schematic
     - 159.7
     - 145.9
     - 193.9

The figures come from ``signoff sim signoff/core.toml coreac --corner C`` (and ``--schematic``) on the
core with the source units of doc/failures/dac-pn-mismatch.rst. The extracted core adds about 69 fF at
the tank nodes. The largest extracted capacitances at tp are to
vss (22 fF), to the pair's source nodes qs1 and ds1 (15 fF each) and to pmainx (8 fF). It loses 7 to 15% of its output resistance, mainly to the wiring capacitance at
the cascode sources nmain and pmain: with the earlier source units, the same extracted deck at ss_1v71_m40 with every extracted capacitor
removed gives 305 kOhm, and with only those touching nmain, naux, pmain and paux put back 252 kOhm (a
one-off run on the deck that signoff wrote, not a bench).

The planted fault tests/faults/core_aux_to_main.patch stops the right aux unit's drain riser of the N
array on the nmain bus. signoff rebuilds the layout with it and reports it caught by lvs.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - result
     - command
   * - build/layout/core.gds, checks, doc/core_layout.png
     - ``make layout`` (about 20 s)
   * - DRC, LVS, extraction, coreac at ss_1v71_m40, fault
     - ``signoff run signoff/core.toml``
   * - extracted netlist only
     - ``signoff extract signoff/core.toml core``
   * - rout_kohm and cout_ff, extracted
     - ``signoff sim signoff/core.toml coreac --corner C``
   * - rout_kohm and cout_ff, schematic
     - ``signoff sim signoff/core.toml coreac --corner C --schematic``
   * - doc/core_layout.png
     - ``klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png``
