Modulator bench failing on its own 256-cycle record
===================================================

The CI run of commit f83f6f8 failed: the modulator bench exited at all three corners with "the band holds
no noise, so the record is too short or not a bitstream", so function_typical, function_corners and power
had no value. The whole-circuit transients had run and their bitstreams were sound (the tt record read a
tone of -6.14 dBFS when analysed again from its waveform file).

Cause: commit 5cf5a37 made the bench print sndr_db for the long records of ``make sim``. At 256 cycles a
bin is 2.25 MHz wide, so the 4 MHz band holds two bins, both inside the tone's Hann lobe, and no bin is
left for noise. The SNDR function rightly refuses such a record. The bench had only been run with 4096
cycles after that change.

Fix: the bench prints sndr_db only when the band holds at least four bins outside the tone's lobe
(keiband.spectrum.noise_bins), and says on its log when it does not; tests/test_spectrum.py holds both
record lengths. The locked rows read tone_dbfs and power_mw, which every record length gives.
