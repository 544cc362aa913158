Model's DAC current taken at one tank node
==========================================

The first fit of the model took the DAC pulse from the current at tp alone, with the main output only.
At tt its lowest tone read 40.7 dB, and its in-band tone -5.3 dBFS where the transistors give -6.0 dBFS
(model bench at tt on the drawn core's extraction, and the modulator bench's run at the same codes).

Two things were wrong with that current. First, R_sum joins each sum node to its tank node, so the aux
current returns to the tank and adds to the main current there. With the aux current added the model's
tone read -6.07 dBFS over the same 256 cycles. Second, the tank sees the differential current. A +1 sends
the P source into tp and pulls the N source from tn, and a -1 does the reverse, so each decision carries
half of each source. The current at tp alone is the P source's for a +1 and the N source's for a -1, and
the two halves' centroids lie about 120 ps apart (doc/long_runs.rst). A model built that way had a +1 and
a -1 of different timing, which the circuit does not have, and it lost about 3 dB on its lowest tone at tt
(39.0 dB against 42.3 dB with the two tables averaged, on the same parameters).

The dacpulse deck that the p search runs now writes the currents of both tank nodes and both sum nodes,
and the fit takes half the difference of each pair, main and aux added (keiband/modelfit.py).
