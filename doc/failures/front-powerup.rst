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
