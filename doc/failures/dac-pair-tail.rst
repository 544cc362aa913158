Q pair tail out of headroom
===========================

The first Q-enhancement pair was cross-coupled directly, drain to gate, with its gates at the tank common
mode of vdd/2. In the dacac bench at tt the tank current drawn by the pair and the dump moved by 15.7 %
between codes 0 and 63, against the 2 % we want, and the pair conductance at code 33 was only -1.30 mS.

The nfet_01v8_lvt devices need 0.64 to 0.67 V of Vgs at 0.6 mA (W = 96 and 48 um) at tt, and 0.71 to 0.75
V at ss_1v71_m40. With 0.09 V on the degeneration resistors this left the common tail at 0.10 V at tt, so
the tail mirror and the steering switches were in triode and their currents depended on the tail and dump
node voltages.

We now couple each gate to the opposite tank node through a MIM capacitor and bias both gates from the
ibias pin, which a 27 kOhm res_high_po lifts by about 0.54 V above the mirror diode (1.2 V at tt). The
tail sits at 0.38 V at tt, 0.48 V at ss_1v71_m40 and 0.45 V at ff_1v89_105 (operating point, private
deck), and dacac prints a tank current change of -1.0 % between codes 0 and 63 at tt, ss_1v71_m40 and
ff_1v89_105. With ibias off the pair gates fall to 0 V, so the same bench measures the DAC output
resistance with the pair fully off.
