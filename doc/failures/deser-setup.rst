Deserializer setup at the slow corner
=====================================

The first deserializer counted with a 3-bit binary counter, loaded word through a mux on count == 7, took
dout into that mux as well, and gave wclk from the counter's top bit. Through the OpenROAD flow at
ss_100C_1v60 with the 5 % derate it missed setup by 0.46 ns: a flop there takes 0.8 to 0.9 ns to switch, so
the decode, the mux and the flop's setup did not fit in the 1.736 ns period (flow/flow.py).

A second version fed dout into a shift register only, counted with a Johnson counter and copied the shift
register into word through a latch-based clock gate. It missed by 0.76 ns: the gate's enable had half a
period, and the tree put the latch behind the balanced flops, so the gating check failed, and word's
outputs arrived late behind the gate.

The version kept gives each bit of word its own load-strobe flop, so every select drives one mux, and
leaves dout and the counter with a flop-to-flop path each. The flow gives +0.006 ns of setup slack at the
slow corner, +0.056 ns of hold and no violations (the CI run of commit e9c4ef1). The margin is small; a
wider one would need word's outputs timed against wclk instead of within one clkout period.
