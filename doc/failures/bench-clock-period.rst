Bench clock written to six digits
=================================

The bench clock of every command bench (keiband/stimulus.py) wrote its period as ``1.73611e-09``, so the
circuit was clocked at 576.000369 MHz, 369 Hz fast, while the DAC sine and the input tone ran at their own
exact frequencies. A tone then lies about 277 Hz from where the bench reads it after folding. The old SNDR
summed the tone over its Hann lobe and hid this. The fitted tone of the new SNDR (doc/long_runs.rst) does
not: a tone 0.03 bin away on a 65 536-cycle record reads at most 31 dB, whatever the modulator does. On the
six 4096-cycle records of commit ead5a77 the offset is 0.002 bin, and reading them at the nominal and at
the true frequency gives SNDRs within 0.25 dB of each other.

Fix: the period, the clock's high time and the input tone's frequency are written to 12 digits. The
records of commit ead5a77 are read at the frequency that their own clock folds the tone to.
