Switch driver comparator barely steered
=======================================

The switch driver shifts L4's CML levels (vdd and vdd - 0.4 V) down with a resistor divider and a MIM
speed-up capacitor, and compares them with an LVT pair and a PMOS mirror. In the first cut the divider
ratio was 0.55, the pair was W = 2 um and the tail drew about 60 uA. In a private deck at tt (a CML step
through 4 kOhm) the mirror output crossed vdd/2 173 ps after the input crossing, and the chain bench
printed drive_ps = 396 ps at tt.

The divider passes only 0.55 of the 0.4 V step, and the tail set by a poly resistor from a source node
at 0.17 V gave little current, so the pair was only partly steered and the mirror output slewed slowly.

The ratio is now 0.65 (R1 = 60 um and R2 = 111 um of res_high_po_0p35), the pair is W = 4 um and the
tail is a 2.7 kOhm poly resistor for about 120 uA. The same deck, now with the core's switch gates as
loads, shows the mirror output about 105 ps after the input. This did not bring drive_ps inside its
budget, which stays open.
