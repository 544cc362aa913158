Model's input Gm from a bench with an ideal bias
================================================

The model first took the input's Gm from the gmin deck, which feeds gm_in an ideal 20 uA bias and holds
the tank nodes at vdd/2. At tt that Gm (1.501 mS) lay within 1 % of the input's Gm in place, and the
model's in-band tone agreed with the transistors' within 0.1 dB. At ss_1v71_m40 the model's tone read
-4.3 dBFS against -5.6 dBFS on transistors (model bench and make sim on the schematic core).

In the circuit gm_in takes its bias from the bias block, whose current falls at the slow cold corner. An AC
run of the front at the working codes, from a differential input through the bench's 50 Ohm sources to the
tank voltage, over the tank's impedance at the same frequency, gives 1.489 mS at tt and 1.319 mS at
ss_1v71_m40, where the gmin deck gives 1.501 and 1.533 mS. The 14 % at ss is the 1.3 dB of the tone.

The fit now takes Gm from those two AC runs (keiband/modelfit.py) and keeps only the shape of the
compression from the gmin deck.
