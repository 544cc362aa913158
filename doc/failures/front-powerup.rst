Front too slow to power up for the whole-circuit run
====================================================

The first whole-circuit runs (modulator bench, tt) drew their full supply current only about 400 ns after
a 10 ns supply ramp, so the 64 warm-up cycles were spent with the references and the tank common mode
still moving. The powerup bench then read about 1 us at tt for the main bias, the DAC levels and the coil
centre tap.

Two slow nodes sat in the signal path, besides the references that have notes of their own. gm_in's
input gates were biased from a 225 kOhm divider that had to charge both 2 pF coupling MIMs, and the
Q-enhancement pair's gates were biased through about 270 kOhm each against their 1.8 pF coupling MIMs.
While gm_in and the pair were still off, the fixed PMOS loads pushed the tank common mode to the rail.

The gm_in divider is now 25 kOhm with 6 kOhm gate resistors (its input corner moves from 4 to 13 MHz, and
the gmin bench still reads 1.501 mS at tt), so gm_in settles in about 200 ns. Lowering the pair's gate
resistors to 16 kOhm was tried and taken back: it loaded the tank with about 30 uS, which the dacac bench
read as a DAC output resistance of 34 kOhm at tt, and the pair's gates still settled only after 850 ns,
because the core's 20 uA bias input has to charge their coupling MIMs through the 27 kOhm lift resistor.
The tank common mode therefore still needs about 0.9 us (powerup bench, tt). That stays open as a power-up
time, and the modulator bench allows 1 us after the ramp before its 64 warm-up cycles.

Power-up pulse on the pair's gate bias
--------------------------------------

A power-up pulse generator (leaf por: a 28 um MIM from vdd and a 270 kOhm res_high_po to vss, squared by two
inverters, about 300 ns long after a 10 ns ramp) now closes a transmission gate across each of the pair's
gate resistors, and the q_trim mirror has units of a quarter of the gate area. In the powerup bench at tt
(schematic core) the coil centre tap peaked at 1.24 V instead of 1.68 V and settled within 10 mV after
719 ns instead of 799 ns, and the bias outputs after 882 ns instead of 979 ns. The pair's gate, recorded
now too, settled within 5 mV only after 1.1 us. While the pulse is on, the gates follow ibias_q, but the
tank common mode is still falling and drags ibias_q about 0.1 V below its final level. When the pulse
ends the gates are 0.14 V low and recover through the 270 kOhm resistors again. A shorter pulse (20 um MIM,
about 150 ns) gave 1.2 us. The open item stays, with the 200 ns aim not reached: the gates need a bias
node that the falling common mode cannot pull, or the common mode must settle within the pulse.

Where the time went
-------------------

A one-off 3 us run of the powerup deck at tt (schematic leaves, drawn core, ngspice outside signoff) showed that the 1.1 us figure was too kind. The pair's gates were still 87 mV low at 1.2 us and reached their operating point of 1.230 V only after
about 3 us, with a time constant of about 0.8 us (270 kOhm against their 1.8 pF MIMs). The bench takes its final
value from the last 100 ns of a 1.2 us run, so a drift that slow reads as settled. Everything else followed
the pair: a low gate leaves the tail node of the q_trim mirror low, the tail current with it, and the tank
common mode and ibias_q drifted for as long as the gates did. The bias outputs themselves (ibias_gm) settled
within 80 ns.

During the pulse the gates hang on ibias_q, whose source resistance is the 27 kOhm lift resistor in q_trim.
With about 5 pF on the node (both coupling MIMs through the switches and the core's decoupling MIM) that is a
time constant near 150 ns, and the falling common mode pulled 4 to 5 uA out of it.

Stiff ibias_q
-------------

ibias_q is now eight times stiffer, at the same voltage. The ibias_q output of the bias block is now
eight copies of the mirror unit (160 uA), and 140 uA of it sinks in seven copies of the q_trim lift resistor
and diode, placed in the bias block. The node sees about 3.3 kOhm, and its operating point stays at 1.2302 V, as
does the pair's tail node (operating point of the powerup deck at tt, supply held at 1.8 V). The supply
current rises by 0.136 mA there, from 2.780 to 2.916 mA.

The first version put the eight-fold diode and lift into q_trim itself. It settled at 149 ns at tt
(powerup bench), but it changed what q_trim expects at its bias pin, and the dacac bench, which feeds that
pin from an ideal 20 uA source, read a pair compression of 9.1 % against 2 %. With the replica in the bias
block q_trim is unchanged, dacac reads 1.67 % at tt, and the powerup bench reads 222 ns at tt. The gap
against the first version has not been traced; the likely cause is the q_trim mirror gate, which again
charges through the 27 kOhm resistor.

Pulse length
------------

With the pair's gates settled inside the pulse, the end of the pulse no longer shows at tt, but the core's
transmission gates conduct poorly at mid-rail at ss_1v71_m40 (the gates trail ibias_q by 30 mV after 260 ns).
A 23 um pulse capacitor (about 270 ns) left the slow corner at 931 ns, so the capacitor is now 32 um
(about 430 ns, scaled from the 300 ns of the 28 um capacitor). With the replica in the bias block the
powerup bench reads 222 ns at tt, 410 ns at ss_1v71_m40 and 177 ns at ff_1v89_105 (schematic leaves, drawn core;
the bench now runs 2 us, so that a drift as slow as the 0.8 us one above shows, and reads 222.2 ns at tt and
413.2 ns at ss_1v71_m40). The 200 ns aim at tt stays open by
about 20 ns.

With the seven-bit Q trim
-------------------------

The seven-bit bank (doc/failures/tank-q-trim-range.rst) has a smaller fixed tail and more mirror units on
the q_trim gate node, and the powerup deck now holds code 49, the same 1.37 mA of tail as code 33 before.
``make crossings LOCKED=1`` at commit ff172d1 reads 166.7 ns at tt, 381.9 ns at ss_1v71_m40 and 159.7 ns
at ff_1v89_105, with the pair's gate the last node at all three. Which of the changes shortened tt by 55 ns
was not separated. The 200 ns aim is met at tt and ff_1v89_105 and missed at ss_1v71_m40, so the item
stays open with that figure.

Wider power-up switches
-----------------------

The pair's gates had been left trailing ibias_q at ss_1v71_m40 after the pulse started. The pulse ends
there only at 571 ns, so the gates were not waiting for it: at that corner the NMOS half of each
transmission gate is off at the gates' 1.16 V, and the 2 um PMOS alone carried both coupling MIMs, with
the gates 15 mV behind ibias_q at 280 ns and a time constant near 60 ns (waveforms of the powerup deck,
averaged over two clock periods). The switches were therefore made four times wider in the schematic and
the drawn core (MPU 8 um, MNU 4 um, both still one finger of 0.15 um). Their rings in layout/core.tcl
grow downwards, so the cell is 9 um taller, 32 992 um² against 31 796 um². ``make layout`` passes DRC,
LVS and extraction.

The figures below are ``signoff sim signoff/keiband.toml powerup --corner C``, drawn core, on a copy of
commit c9b942d with and without the change. Without it the three corners give exactly the figures of
``make crossings LOCKED=1`` at ff172d1.

=============  ========  ============  =========  =========  =======  ========
corner         MPU W     t_powerup_ns  t_pair_ns  t_bias_ns  t_cm_ns  t_dac_ns
=============  ========  ============  =========  =========  =======  ========
tt             2 um      166.7         166.7      163.2      149.3    118.1
tt             8 um      163.2         142.4      142.4      163.2    118.1
ss_1v71_m40    2 um      381.9         381.9      329.9      277.8    225.7
ss_1v71_m40    8 um      225.7         208.3      208.3      218.8    225.7
ff_1v89_105    2 um      159.7         159.7      152.8      111.1    121.5
ff_1v89_105    8 um      145.8         145.8      142.4      114.6    121.5
=============  ========  ============  =========  =========  =======  ========

The pair's gates now follow ibias_q within 3 mV at 208 ns at ss_1v71_m40, and ibias_q settles with them, because the gates no longer draw on it for as long.
The slow corner still misses the 200 ns aim, now by the DAC levels (vgn and vgp of dacbias, 225.7 ns
before and after), which this change does not touch; the next step there is the DAC's own reference.

The rows that see the core stay met. At tt the dacac bench reads a pair compression of 1.704 % against
1.717 %, with the pair's G at 2.259 mS against 2.269 mS and the DAC output capacitance at 224.5 fF against
221.1 fF. The size bench at ss_1v71_m40, where the dac_rout row is stated, reads 247.9 kOhm against
247.4 kOhm. The dacpulse bench at tt (``--samples 0``, so the P/N mismatch row itself was not judged) gives
the same figures to the last digit. The change is offered as a patch for the core and its layout and is
not yet in the tree.
