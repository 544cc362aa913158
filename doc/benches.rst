Benches and CI time
===================

Every bench simulates what it prints. A command bench runs each of its decks in its own run folder, and
nothing keeps a run for another bench or for a later run. Three command benches need the trimmed tank, so
each of them runs the trim searches (keiband/searches.py, ``trimmed``) for itself:

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - bench
     - runs
     - rows
   * - trim
     - f, Q, p searches and f again, then the ring-down at the working codes
     - f0_trimmed, q_trimmed, no_oscillation, alignment, q_small, q_fullscale, q_step, ring_frequency
   * - modulator
     - the searches, the whole circuit from a supply ramp for 0.5 us plus 64 + 256 cycles, then 48
       cycles of a -40 dBFS tone with an input at fs that holds every decision at +1 and 64 cycles after
       its release, then the model fit (ring-down, response decks, input Gm, dither generator, comparator
       trip points and noise decks) and the model on the same tone, level and record length
     - function_typical, function_corners, power, tone_agreement, switch_timing, aux_weight, stuck_escape
   * - model
     - the searches, the model fit, then 16 tones of 65 536 cycles at -6 and -40 dBFS with the offset at
       its mean and 10 mV either side, and 4096-cycle records at every level from -80 to 0 dBFS, from
       rest and after a full-scale burst
     - sndr, sndr_stretch, stuck_state, stuck_state_typical, weak_signal
   * - dither
     - deck: the dither generator from power-up, 130 clock periods, then a step on dout
     - dither_preset, dither_sequence, dither_levels, dither_settling, dither_lowpass_sign

The three benches at a corner run the same searches on the same netlists, so they land on the same codes;
in the CI runs of commits d83fbb0 and 81584e3 they did so at every corner (command.log of each bench). The response
decks (one forced decision against held ones) were a bench of their own until commit 1ada65c. The
switch_timing and aux_weight rows now read them from the modulator bench's model fit, which runs them
anyway.

The Q search with one ring-down
-------------------------------

The Q search used to take two ring-downs. The first sat at the code whose AC Q met the working Q of 74,
some ten codes short of the answer, and a line through the two working Qs gave the code. The search now
aims its first AC pass at an AC Q of 110, which the working Q of 74 took within 101 to 131 at the three
corners. So the one ring-down lands within a few codes of the answer, and the second AC pass is aimed by
the conductance that it adds (1/Q_ring - 1/Q_ac). That conductance changed by under 0.0002 over three
codes in the earlier runs (four sets, extracted core at tt and schematic core at the three corners), which
moves the working Q by under half a code's step. The second AC pass also reuses the first pass's coarse
look. Against the CI run of commit e9c4ef1:

.. list-table::
   :header-rows: 1
   :widths: 18 27 27 28

   * - corner
     - two ring-downs (e9c4ef1)
     - one ring-down (d83fbb0)
     - rows that moved
   * - tt
     - codes 28, 50, 7
     - 28, 50, 7
     - none
   * - ss_1v71_m40
     - 3, 74, 4
     - 3, 73, 4
     - q_trimmed 79.4 to 77.7, q_small 98.1 to 94.6, q_fullscale 63.4 to 59.5, f0_trimmed +0.115 to
       +0.117 %, ring_frequency +0.138 to +0.140 %
   * - ff_1v89_105
     - 59, 80, 12
     - 59, 80, 12
     - none

At ss_1v71_m40 the new code lies nearer the target: the working Q reads 77.7 where the line's code read
79.4.

Two other cuts were tried on the ring-down at tt and not kept. Both ran outside signoff on the trim
bench's corner header and cells, without its .spiceinit, so their figures compare only with each other:

- A 0.5 ns differential current pulse into the tank in place of the 60 ns input burst would have saved a
  third of each ring-down. The Q bands moved against the burst's ring-down on the same settings: q_loaded
  77.9 and 79.6 (pulse at 5 and 30 ns) against 77.0, q_fullscale 67.4 and 69.8 against 62.3.
- A 20 ps step limit in place of 10 ps took a third less CPU time and moved the Q bands by under 0.1 %,
  but the ringing frequency by -0.017 %, the trapezoidal rule's frequency error, against a ring_frequency
  row that reads +0.140 % at ss_1v71_m40.

CI time
-------

The ``.ci/run`` of commit 3238ac1 in a fresh clone took 44.4 minutes of wall time and 208.2 CPU minutes,
with three ``make model`` runs and ``make curves`` beside it for part of the time, and the faults check took
11.8 minutes of it. It carries the DAC's P/N mismatch at the slow and fast corners as well (80 more dacpulse
runs of about 25 s each). A run of commit d95a9b2, whose later changes touch the datasheet generator and
docs only, took 38.3 minutes and 205.2 CPU minutes with nothing else running and gave the same figures.
So did the runs of fe4920f (41.7 minutes and 219.6 CPU minutes, nothing else running) and of 75521d6
(44.1 minutes and 238.7 CPU minutes, only ``duplicates --change`` beside it for its first minute, faults
check 11.1 minutes), on the same circuits. The earlier runs follow.

With the dither generator in the loop, the ``.ci/run`` of commit cb6e318 in a fresh clone took 58.1
minutes of wall time and 209.6 CPU minutes, with three ``make model`` runs and two scratch transients
beside it for part of the time, and the faults check took 19.1 minutes of it. That is over the 3 hours
that CI aims at (signoff/pending, ci-time). The generator's seventeen flops, which switch every period,
make the whole-circuit transient about four times slower (about 20 minutes a corner on the loaded
machine, against 4.2 minutes before). The model bench
gained the wider tone set, the -40 dBFS records and the stuck-state sweep (about 1 200 model runs of 4096
cycles a corner), and the dither bench takes about 2 minutes a corner. The runs before the generator
follow.

A fresh clone's ``.ci/run`` (``/usr/bin/time`` around it, empty HOME) at commit 81584e3 took 23.4 minutes
of wall time on this 8-core machine and 122.5 CPU minutes (7288 s user and 60 s system), with nothing else
running. It ended SIGNOFF PASS on both configurations, with the four faults caught (the model fault at
30.4 dB on sndr_typical). Each modulator bench took 12.2 to 15.6 minutes of wall time and the faults check
6.8 minutes. A second run, at commit 5a34a4f, whose later changes touch docs and the long-record path
only, took 25.8 minutes and 135.2 CPU minutes (8053 s user and 62 s system), also with nothing else
running, and ended the same way; one at commit 99bd29e took 26.8 minutes and 148.7 CPU minutes (8853 s
user and 68 s system) and gave every figure of the run of 81584e3 again. What spreads the CPU time of
runs of the same work by a fifth was not found. The run of commit d83fbb0, whose model still had the coil's loss in parallel, took 27.3
minutes and 137.9 CPU minutes with one other job of two ngspice runs beside it, and its modulator
benches 16.0 to 19.6 minutes, of which 6.6 to 6.8 minutes were the whole-circuit transient. The earlier
structure, in which four benches shared one set of search runs a corner through a store of runs, took
167.4 to 219.2 CPU minutes for the same rows without the model fault (three runs, commits eace00c,
e9c4ef1 and 8a32671).
