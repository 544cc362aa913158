Real-number model
=================

The modulator's SNDR needs records of 65 536 cycles on eight tones at every corner, which ngspice cannot
run in CI. model/keiband.sv is a real-number SystemVerilog model of the loop for those records. It runs in
Verilator and takes every parameter from block simulations at the corner in question.

Equations
---------

The model advances the tank from one sampling instant to the next in 64 steps a clock period. Over each
step the tank is discretised exactly, and the currents into it are held at their mid-step values:

.. code-block:: text

   C dv/dt  = -g(A) v - iL + i_in(t) + i_dac(t) + i_noise(t)
   L diL/dt = v - R iL
   L, R: the coil's inductance and series resistance (20 nH, 6.79 Ohm)
   g(A) = C (2 a(A) - R/L),  a(A) = w0 / (2 Q(A))
   1/Q(A) = 1/q_small + (1/q_work - 1/q_small) A^2 / (0.1 V)^2
   C = 1 / (L (w0^2 + a0^2 - (2 a0 - R/L) R/L)),  a0 = a(0),  A^2 = v^2 + (L/C) iL^2

C and the parallel conductance g are set so that the tank rings at f0 and decays at Q(A), with the coil's
loss where the coil has it, in series. q_small and q_work come from the ring-down at the working codes, so
the tank loses Q with swing as the pair compresses. The series resistance delays the ringing after a DAC
pulse by atan(1/Q_coil), 7 degrees, against a tank whose loss is all in parallel, and raises the tank
voltage at the sampling instant inside the pulse; the model had its loss in parallel until the long
records showed the difference (design failure "Model's coil loss in parallel with the tank").

The input is ``i_in = Gm vin (1 - c3 vin^2)``. The DAC current is the measured current of a +1 or a -1
decision over one period, repeated every period and steered by the decision whose switch instant has
passed. The switch instant of decision n lies ``latch_delay`` after its sampling instant. The
comparator decides

.. code-block:: text

   d[n] = sign( v(t_n) + R_aux i_dac(t_n) + offset + noise[n] ),   t_n = n T + sample_delay

where ``R_aux i_dac`` is the aux path through R_sum. Note that the tank takes the main and aux currents
together, because R_sum returns the aux current to the tank. Leaving the aux current out of the tank put
the model's in-band tone 0.7 dB above the transistors' at tt.

dout shows each decision about 1.1 ns after the clkout edge of its own sampling instant, as measured on
the latch chain and output buffer (1.05 to 1.29 ns over the three corners), and the deserializer takes it
at the next edge, as it does behind the circuit.

Parameters
----------

The model bench (keiband/modelbench.py) and the modulator bench (keiband/modulator.py) fit the parameters
with keiband/modelfit.py. Each runs every deck itself and shares no run with another bench.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - parameter
     - meaning
     - from
   * - f0
     - ringing frequency of the trimmed tank with the comparator clocked
     - f, Q and f searches (keiband/searches.py), then the response decks at the working codes: a decaying
       cosine fitted to the ringing after the flipped decision. The ring-down holds the comparator in
       reset and rings 0.5 to 0.7 MHz higher.
   * - l_tank, r_coil
     - the coil's inductance and series resistance
     - AC of the coil alone (spice/coil.spice) at 432 MHz
   * - q_small, q_work
     - Q at zero swing and at 0.1 V, through g(A)
     - a line through 1/Q of the ring-down's three bands against their mean squared swing
   * - gm, gm_c3
     - input transconductance and its cubic term
     - Gm in place: two AC runs of the front at the working codes, the tank voltage for a differential
       input through the bench's 50 Ohm sources over the tank's impedance; c3 from the gmin deck's
       compression at -6 and 0 dBFS
   * - pulse tables
     - current into the tank for a +1 and a -1 decision, 64 points a period
     - dacpulse deck, main and aux outputs, four read periods
   * - pulse_centre
     - where the tables' centre lies after the clock edge
     - the README's sine phase (50 ps) and the dacpulse deck's sine lead
   * - sample_delay
     - sampling instant after the clock edge
     - p search: clkbuf delay at the chosen code plus the StrongARM's aperture (clkdelay and aperture decks)
   * - latch_delay
     - switch instant after the sampling instant
     - response decks: the switch drive's crossing after a forced decision
   * - aux_ohm
     - aux voltage per unit of DAC current at the sampling instant
     - response decks: the measured aux weight, against the model's own ringing for one decision
       (keiband/modelfit.py, calibrate)
   * - offset
     - comparator offset without mismatch
     - offset deck
   * - tank_noise
     - noise current density into the tank at f0 (estimate)
     - .noise of the front at the working codes, DAC held
   * - comparator_noise
     - noise at the sum nodes from 1 to 20 GHz (estimate)
     - the same .noise run; the StrongARM's own devices are left out

The noise figures are estimates. ngspice's .noise sees the front at its operating point with the DAC held
and the clocks stopped, so the switching DAC's noise, the StrongARM's own noise and clock jitter are not in
the model.

Results
-------

The model bench at the three corners, every parameter from the drawn core's extraction and the other
blocks' schematics at that corner (the CI run of commit 81584e3 in a fresh clone, signoff/keiband.toml):

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - figure
     - tt
     - ss_1v71_m40
     - ff_1v89_105
   * - lowest of the eight tones, SNDR in 4 MHz
     - 42.88 dB (433.749 MHz)
     - 42.37 dB (430.752 MHz)
     - 42.24 dB (433.749 MHz)
   * - highest of the eight tones
     - 45.16 dB
     - 46.16 dB
     - 44.83 dB
   * - in-band tone of the eight, -6 dBFS input
     - -6.21 to -6.28 dBFS
     - -5.70 to -5.77 dBFS
     - -6.52 to -6.58 dBFS
   * - modulator bench: model less transistors, 256 cycles at 433 MHz
     - -0.27 dB
     - +0.04 dB
     - -0.43 dB
   * - the tank's ringing frequency in the loop, comparator clocked, less 432 MHz
     - -0.095 %
     - -0.067 %
     - -0.231 %

The lowest tone meets the specification's 40 dB at every corner and misses the 46 dB stretch goal
everywhere. Every tone at every corner is in the bench's log (command.log). The CI run of commit d83fbb0,
whose model had the coil's loss in parallel and took f0 from the ring-down, read 42.27, 42.34 and 41.06 dB
on the lowest tone and -0.17, -0.01 and -0.25 dB of tone agreement.

SNDR against input level
------------------------

``make model CORNER=C`` also runs the worst tone at every level from -80 dBFS to full scale in 5 dB steps,
and 33 tones across the band at -6 dBFS, with the dither and the decisions' low-pass in the model. At the
tree of commit cb6e318 the worst tone's SNDR rises steadily from -55 or -50 dBFS: it crosses 0 dB between
-45 and -40 dBFS at every corner (0.6, 2.0 and 1.7 dB at -40 dBFS at tt, ss_1v71_m40 and ff_1v89_105)
and reaches 40.8, 40.6 and 40.8 dB at full scale. Below that no tone is found in the record. Before the
cure the same curve at tt had no tone at all from -60 to -30 dBFS. The weak_signal row takes the lowest of
the 16 tones and three offsets at -40 dBFS, which is -2.7, -1.1 and -3.6 dB, so that row stays open. The
plots of every corner are in the datasheet.

.. image:: datasheet_levels.png

Planted fault
-------------

tests/faults/dither_lowpass_sign.patch feeds the two filter drivers of the decisions' low-pass from each
other's input, so the low-pass adds to the comparator's input instead of working against it. The model
fit reads the low-pass's sign from its block simulation of the generator (keiband/modelfit.py keeps the
sign, tests/test_modelfit.py), and the model then holds one decision, which the project's own row
stuck_state_typical catches: the stuck-state figure at tt alone, because a fault reruns its row at each of
the row's corners and the model bench runs its own searches and block simulations. Until the wider tone
set, the model fault drew R_sum at half its width and was caught on the sndr figure at tt (31.5 dB at
commit d83fbb0); that figure is now under 40 dB without it, so the fault was taken out.

The model also carries the dither and the decisions' low-pass that cure the stuck state (doc/loop.rst,
"On transistors and in the model"): a 17-stage LFSR from its all-ones preset, stages 1, 3 and 7 with
fitted weights, and a one-pole low-pass of the decisions, taken one period late as dout gives it.

Three design failures of the model and its fit have their notes: "Model's DAC current taken at one tank
node", "Model's input Gm from a bench with an ideal bias" and "Model's coil loss in parallel with the
tank".

The model against the long records
----------------------------------

Six whole-circuit records near the band centre (4096 cycles, schematic core, tt, ss_1v71_m40 and
ff_1v89_105) and the model on the same stimulus are tabulated in doc/long_runs.rst (Near-centre records).
With the coil's loss in series the model lies within 1.5 dB of the transistors on three records of six
when silent, and reads 0.84 dB better on their mean, where it read 1.53 dB better with the loss in
parallel. The largest differences are -1.8 dB (tt, 431.9 MHz) and +3.1 dB (ff_1v89_105, 432.140625 MHz).

The loop's sampled response to one decision, the comparator input regressed on the past decisions over
each record, compares the two without the spread of a single record. The model's in-band noise transfer
from it was 1.2 to 1.6 dB deeper than the transistors' at tt, 2.0 dB at ss_1v71_m40 and 0.9 to 1.1 dB at
ff_1v89_105 with the loss in parallel, and is 1.0 to 1.2, 1.3 to 1.5 and 0.1 to 0.6 dB now.

What the model leaves out
-------------------------

The response decks start from the operating point and flip their decision 24 periods (42 ns) later, while
the DAC's bias settles with a time constant of about 40 ns: in the held run the DAC's peak current grows
from 418 to 473 uA over the 11 periods about the flip at tt. So ring_mv reads a DAC about a fifth weaker
than the settled one (37.7 mV against the model's 46.5 mV at tt, 28.5 against 39.1 mV at ss_1v71_m40), and
its ring_phase_ps is taken on a narrower pulse. On the long records, after 0.5 us of power-up, the DAC
current recovered from the tank voltage equals the dacpulse deck's pulse within 1.4 % at f0 and 12 ps at
the three corners. The aux path is set against the model's own ringing with the measured ratio, which
the unsettled bias scales alike.

Differences that remain, read on the six long records:

- The comparator decides as if it sampled the tank 20 ps (tt), 50 ps (ss_1v71_m40) and 10 ps
  (ff_1v89_105) after the model's sample_delay: a fit of the largest margin of every decision on the tank
  voltage at a shifted instant plus an aux term leaves 0 to 10 of about 3600 decisions on the wrong side,
  each by at most 0.15 mV, where the model's own instant leaves 25 to 134. The aux term read there is
  within 5 % of the model's (18.3 against 17.8 mV at tt). No block simulation measures that instant in
  the loop's conditions yet: the aperture deck drives the comparator from a 432 MHz sine through 250 Ohm.
- The previous decision steers the DAC for about 110 ps into each new period on transistors, where the
  model switches 68 ps in (the switch drive's crossing in the response decks); that part carries about
  5 % of a decision's charge at f0.
- After the first sample the model's sampled ringing is about 3 % larger than the transistors' at tt.
