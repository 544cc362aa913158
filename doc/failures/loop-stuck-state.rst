Loop held at one decision for weak inputs
=========================================

The loop without a cure has a stable state with every decision equal. A constant decision drives the tank
only at fs and its harmonics, off its resonance, and the sampled loop has positive feedback at DC (the
noise transfer 1 + z^-2 is 2 there), so the comparator keeps seeing about half a unit plus the aux path
on the side of the last decision. A weak input cannot pull it out.

The modulator bench now shows it on transistors. After its -6 dBFS record the tone drops to -40 dBFS and
an input at fs, which the sampling folds to DC, holds every decision at one value for 48 cycles. On the
circuit of commit c9b942d at tt (extracted core, no cure) that input, with its phase 180 degrees from the
bench's present setting, held every decision at -1. Three cycles after its release the loop took +1 and
stayed there for the remaining 61 cycles of the record (escape_cycles 3, and a run of 61 after the
release; `signoff sim signoff/keiband.toml modulator --corner tt` in a clone of c9b942d with the bench's
escape segment added). The ideal loop gives the same picture at every corner: with the comparator offset
at either end of its 3 sigma spread every record from -80 to -35 dBFS locks (doc/loop.rst).

The cure is a low-pass of the decisions fed back against the comparator, with LFSR dither at the
comparator for the dead zone (doc/loop.rst, "Choice"). Both act through a second input pair of the
StrongARM, so that nothing reaches the tank. The stuck_escape row holds the whole circuit to runs of 32 or
fewer after the forcing input stops, at every corner, and the stuck_state row holds the model to the same
over every level from -80 to 0 dBFS.
