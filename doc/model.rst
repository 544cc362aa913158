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
   L diL/dt = v
   C = 1 / (w0^2 L),  L = 20.31 nH (the coil's parallel equivalent L (1 + 1/Qi^2))
   g(A) = g0 + k A^2,  A^2 = v^2 + (w0 L iL)^2

g0 and k come from the ring-down at the working codes, so the tank loses Q with swing as the pair
compresses. The input is ``i_in = Gm vin (1 - c3 vin^2)``. The DAC current is the measured current of a +1
or a -1 decision over one period, repeated every period and steered by the decision whose switch instant
has passed. The switch instant of decision n lies ``latch_delay`` after its sampling instant. The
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

The model bench (keiband/modelbench.py) and the agree bench (keiband/agree.py) fit the parameters with
keiband/modelfit.py. The model bench runs every deck itself and shares no run with another bench.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - parameter
     - meaning
     - from
   * - f0
     - ringing frequency of the trimmed tank
     - f, Q and f searches (keiband/searches.py), then the ring-down at the working codes
   * - q_small, q_work
     - Q at zero swing and at 0.1 V (g0 and k)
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
     - the README's sine phase (70 ps) and the dacpulse deck's sine lead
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
blocks' schematics at that corner (the CI run of commit e9c4ef1 in a fresh clone, signoff/keiband.toml; the run of eace00c gave the same
figures):

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - figure
     - tt
     - ss_1v71_m40
     - ff_1v89_105
   * - lowest of the eight tones, SNDR in 4 MHz
     - 42.6 dB (433.749 MHz)
     - 44.0 dB (431.754 MHz)
     - 41.4 dB (433.749 MHz)
   * - highest of the eight tones
     - 47.1 dB
     - 45.2 dB
     - 44.1 dB
   * - in-band tone of the eight, -6 dBFS input
     - -6.12 to -6.17 dBFS
     - -5.65 to -5.69 dBFS
     - -6.39 to -6.51 dBFS
   * - agree bench: model less transistors, 256 cycles at 433 MHz
     - -0.17 dB
     - -0.14 dB
     - -0.25 dB

The lowest tone meets the specification's 40 dB at every corner and misses the 46 dB stretch goal
everywhere. Every tone at every corner is in the bench's log (command.log).

SNDR against input level
------------------------

``make model CORNER=tt`` also runs the worst tone from -60 dBFS to full scale in 5 dB steps. The SNDR
passes 40 dB between -15 and -10 dBFS (38.1 and 43.8 dB; 47.0 dB at full scale), falls to 14 dB at -30
dBFS, and from -55 to -40 dBFS the bitstream is an idle cycle that carries no tone at all. The model's
noise estimates (about 18 pA/rtHz into the tank and 0.3 mV at the comparator) do not break that cycle.
The specification holds only the -6 dBFS point, and the cause of the dead zone was not studied; no bench
has looked at small inputs on transistors.

.. image:: model_tt_levels.png

Planted fault
-------------

tests/faults/core_rsum_narrow.patch draws R_sum at half its width in the core's layout, so it measures
about twice its 181 Ohm and the aux path about twice its weight, while the schematic keeps W = 5. The model
bench on a patched copy at tt (its response decks read an aux weight of 1.51 against 0.76) gave 31.5 dB on
its lowest tone against 42.6 dB clean, under the sndr row's 40 dB. The fault is a [[fault]] on spec:sndr
with release = true: each run of that row reruns the model bench, searches and all, at the three corners,
so CI leaves it for a release run, and signoff/pending says so.

Two design failures of the fit are in doc/failures/model-dac-current.rst and
doc/failures/model-input-gm.rst.

What the model leaves out
-------------------------

The response bench measures the loop's sampled response to one decision on transistors, and the model
bench prints the same figures for the model beside it (model_ring_mv against ring_mv, and
model_ring_phase_ps against ring_phase_ps). Two differences are known and not explained yet:

- The model rings more for one decision than the transistors do: 46.3 mV against 37.7 mV at tt and 38.9 mV
  against 28.5 mV at ss_1v71_m40 (schematic core). The in-band tone of the two agrees within 0.1 dB at tt
  and ss_1v71_m40 all the same, so the model's input and DAC keep the circuit's ratio, and the impedance
  peak gives the tank's L as 20.5 nH, close to the model's 20.31 nH. The aux path is therefore set against
  the model's own ringing, so that the model keeps the measured ratio of aux path to ringing.
- The sampled ringing has a different phase: +50 ps in the model against -56 ps on transistors at tt,
  and +33 ps against -80 ps at ss_1v71_m40, as if the charge of the transistors' pulse came about 100 ps
  later than the dacpulse deck puts it. The transistors' response also carries a component on the odd
  samples that stays at about 5 mV over the ten periods read, where the ringing decays. Moving the
  model's pulse to match the measured phase did not bring the long records closer (doc/long_runs.rst),
  so the model keeps the pulse as the dacpulse deck measures it.
