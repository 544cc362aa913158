DAC bias levels settling slowly after a supply ramp
===================================================

In the powerup bench at tt the DAC's cascode levels settled only after 270 ns (vcn) and 570 ns (vcp), and the
mean gate levels vgn and vgp after about 840 ns, against about 150 ns that the modulator allows. The
ss_1v71_m40 run read 1.2 us.

Four things added up. The start-up leak was too weak, so the reference ran only after about 90 ns. The vcp
branch had 2.5 uA for a 0.5 pF decoupling MIM that sat at vdd at power-up and had to fall by 1.4 V. While vcp
was still high the replica cascodes were off, so the reference sink pulled vgp far below its final value and
the loop wound up. Last, the P gate loop closed through one degenerated finger (about 57 uS) into about
5 pF (the sine coupling MIM, the array gates and the loop MIM CA), so its time constant was about 80 ns, and the
N loop, which follows it, was slowed in the same way by CB.

The reference now has a start-up that pulls the PMOS mirror gate low until nx is up, and a small MIM lifts
the start-up node with the supply. The vcn and vcp branches carry 6 and 7.7 uA into 0.29 pF, and each
decoupling MIM sits on the rail that starts the level on the near side (vcn from vdd, vcp from vss). The P
level loop uses three replica fingers, CA is gone and CB is down to 0.8 pF. An LVT device gated by vcn lifts
vgn from zero at power-up and is off in operation (10 pA at tt).

Two shortcuts failed on the way. Removing CB altogether let the chain node carry the full ripple of the replica
currents at fs, and pn_mismatch_pct in dacpulse at tt moved from -0.77 % to +0.61 %. Running the reference at
2.8 uA with quarter-size devices, to stay inside the current budget, doubled the spread of the DAC current
(i1_ua sigma 32 uA against 15 uA over 40 mismatch samples) and widened pn_mismatch_pct to a sigma of 1.08 %,
so the row missed at -3.95 %. The reference is back at its first size and 11 uA, which costs about 20 uA over
the 0.10 mA budget.
