Centre frequency trimmed with the comparator in reset
=====================================================

Fault: the f search trims the front's AC impedance peak with the comparator held in reset, and the
centre-frequency row is judged on that peak (trim bench, +0.039 to +0.088 % at the three corners, CI run of
commit 75521d6). In the loop the comparator is clocked, and the tank rings 0.19 to 0.26 % below its
ring-down in reset. The model bench's clocked centre (f0_clocked_error_pct, extracted core) reads -0.131,
-0.100 and -0.123 % at tt, ss_1v71_m40 and ff_1v89_105 in the same CI run, inside 0.15 %, but -0.173,
-0.246, -0.244, -0.151 and -0.159 % at ss_1v71_105, ff_1v71_105, ff_1v89_m40, ss_1v71_m40_low and
ff_1v89_105_high (``python3 crossings/run.py --bench model`` on commit fe4920f, Crossed corners, "The model
bench at the crossings, 2026-12-23"), outside it at every crossed corner.

Cause: the shift comes with the comparator's clocking, the one difference between the two ring-downs;
the same shift was seen when the model's f0 was moved to the clocked ringing (coil loss note, 0.5 to
0.7 MHz lower against the ring-down in reset). The comparator's sampling takes about 11 % of the sum-node
voltage through R_sum (long-run notes, Suspects), so its input charge each period, which the reset state
does not draw, is the likely path into the tank; no run has separated it further. The f search trims a
state that the loop never runs in.

Fix: not made. The f search would have to trim the clocked centre (a ring-down with the comparator
clocked at each candidate code) or aim the impedance peak above 432 MHz by the clocked shift at its own
corner. It stays open in signoff/pending (trim-clocked-f0), and no attempt at it has been run yet.
