Switch timing and sampling instant
==================================

The DAC current of one decision is I0 (1 + cos ws t) between two zeros of the current, and the comparator
samples at its peak. Two instants therefore matter. The comparator must sample on the pulse centre, which
the p_trim search sets at each corner to within half a step. The DAC switches should move at the zero of
the current, half a period earlier, so that clock jitter and switching glitches carry little charge. Both
follow the clock pin: the sampling instant through the clock buffer's clks path and the StrongARM's
aperture, the switches through the latch clocks, L4 and the switch driver. The sine sets where the current
peaks, because the current lags the sine's voltage by the gate network of the sources.

The response bench prints the switch instant less the current's zero (switch_zero_ps), measured in the
loop's own latch chain with the comparator sampling at the p_trim code found at that corner.

Attempt: a later sine and a fixed delay in clks
-----------------------------------------------

The first circuit's switches moved 129 ps after the current's zero at tt (response bench, schematic core,
sine peak 45 ps after the clock edge). We moved the sine 130 ps later and put a fixed MIM on the clock
buffer's trim node to delay clks by as much, so that p_trim would stay mid-range. At tt this worked: the
response bench read switch_zero_ps = -17.7 and the p search took code 8 (drawn core). At ff_1v89_105 the p
search then ran past code 15.

The fixed delay is an RC delay (a poly resistor and a MIM driven by an inverter), so it grows by about 45 %
at ss_1v71_m40 (slow devices, res and cap high) and shrinks by about 28 % at ff_1v89_105, while the DAC
current's lag that it has to follow moves by only +66 and -27 ps. Counted in p_trim steps, the slow corner
then wants a code under 0 whenever the fast one stays under 15. The chain bench with the fixed MIM read a
clks delay at code 0 of 481, 359 and 282 ps at ss, tt and ff, against 224, 182 and 155 ps without it.

The fixed MIM is gone and the sine is back at 45 ps after the clock edge. The p_trim capacitors and their
switches are 1.5 times larger (about 10 ps a step at tt), because the drawn core's DAC current lags about
20 ps more than the schematic's and the fast corner needed a code past 15 even so.

What is left
------------

With the sine at 45 ps the response bench reads the switches 113.5 ps after the current's zero at tt,
152.5 ps at ss_1v71_m40 and 84.1 ps at ff_1v89_105 (signoff sim at commit 5cf5a37, drawn core), against
the project's own ±150 ps row and its ±60 ps goal, so the row is open at the slow corner. At the crossing
ss_1v71_105 it read 196.9 ps (doc/crossings.rst). The remedy is a switch path (L4 and the switch
driver) that is faster and moves less over the corners: it takes 284 ps at tt and 357 ps at ss_1v71_m40
after its clock edge. The ideal loop shows no loss from a late switch at the working Q of 74: its lowest
tone reads 40.9, 41.5 and 42.4 dB for switches 0, 110 and 200 ps after the zero
(``python3 -m keiband.idealloop --q 74 --aux 0.8 --cycles 16384 --switch-offset 0.063``, and 0 and 0.115).
The script holds no clock jitter and no switching glitch, which are what a late switch lets into the
charge, so the row is left open rather than bought with the p_trim range.
