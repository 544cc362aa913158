Tank common mode runs to the rail at power-up
=============================================

With the supply ramped from zero in 10 ns (powerup bench), the coil centre tap lct runs up to 1.71 V at ss_1v71_m40,
1.79 V at tt and 1.88 V at ff_1v89_105 within the first 200 ns, and comes back near vdd/2 only after about 450 ns. This
happens with the first cut of the main bias and with the faster one. The fixed PMOS loads (three quarters of the tank
current) come up with the bias, but the Q-enhancement pair cannot sink its share until its gates are biased. Those
gates are fed from the core's ibias through about 270 kOhm and are tied to the tank through 1.8 pF MIMs, so they settle
with a time constant of about 0.5 us. Until then the sinks are short of the fixed loads and the CM loop, which only
steers the remaining quarter, runs out of range. The same settling drifts the core's ibias pin by about 35 mV and lct
by about 35 mV between 450 ns and 1.2 us.

A PMOS clamp from lct to vss was tried in the tank CM block, with its gate a replica Vsg below the vdd/2 reference.
With 60 um of width it still let lct reach 1.64 V at tt, and its gate, dragged up with the supply by the clamp's own
capacitance, needed a 2 pF MIM to hold it. It was withdrawn, so this failure is still open. The fix most likely belongs
to the pair's gate bias in the core (a much shorter time constant there), which was not simulated here.
