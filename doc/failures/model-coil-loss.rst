Model's coil loss in parallel with the tank
===========================================

The model took the tank as a parallel L, C and conductance: the coil's loss (Q 8, 6.79 Ohm in series with
20 nH) was folded into one parallel conductance with the pair's, which is exact at f0 only. With the pair
cancelling the coil's loss there, the series resistance leaves a zero at R/L in the tank's impedance. For a
DAC pulse it delays the ringing by atan(1/Q_coil) = 7.1 degrees (46 ps at 432 MHz) and raises the tank
voltage at the first sampling instant, inside the pulse, by about a tenth. The loop's sampled response,
and with it the noise transfer near the band centre, was therefore not the circuit's.

It showed on the schematic core in three ways:

- On the six long records (4096 cycles, 432.140625 and 431.9 MHz at tt, ss_1v71_m40 and ff_1v89_105), the
  comparator input regressed on the past decisions gives the loop's sampled response to one decision. On
  transistors its odd samples stay within 2 mV of zero (-1.2, +1.5, -1.7 mV at tt); in the model they are
  +5.1, -5.4, +5.6 mV, and its first sample is 4 to 5 mV lower at tt and ss_1v71_m40. The model's in-band
  noise transfer was 1.2 to 2.0 dB deeper than the transistors' at tt and ss_1v71_m40, and 0.9 to 1.1 dB
  at ff_1v89_105. The DAC current recovered from the same records' tank voltage, with the coil taken in
  series, equals the dacpulse deck's pulse within 1.4 % at f0 and 12 ps, so the pulse was not the cause.
- A forced-decision run of the front and its clocked comparator, 600 seeded random decisions after the DAC
  bias has settled (a private driver around the response deck), gives about the same sampled response:
  first samples of 27.4, 21.5 and 33.7 mV at tt, ss_1v71_m40 and ff_1v89_105.
- The tank voltage after one pulse of the dacpulse deck's table, in a tank with the coil in series, gives
  the forced run's first sample within 0.3 mV at the three corners (27.6 against 27.4 mV at tt, 21.6
  against 21.5 at ss_1v71_m40, 33.8 against 33.7 at ff_1v89_105), where the parallel tank gave 24.8,
  19.5 and 30.2 mV.

The model now takes the coil's L and series R from an AC run of the coil alone at f0, and sets C and the
parallel loss so that the tank rings at f0 and decays at the measured Q (Real-number model, Equations).

The same runs showed that the comparator, clocked, lowers the ringing frequency by 0.5 to 0.7 MHz
against the ring-down, which holds it in reset: the response decks' ringing, flipped less held, is at
431.65 MHz at tt, 431.49 at ss_1v71_m40 and 431.55 at ff_1v89_105, and at 432.29, 432.22 and 432.03 MHz
in a private variant of the decks with the comparator held in reset. The model now takes f0 from the
response decks' ringing, where the comparator is clocked as in the loop.
