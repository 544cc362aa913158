ibias decoupling capacitor left out
===================================

The first complete layout failed LVS with two MIM capacitors against three in the schematic: ibias lacked
a top plate and vss a bottom plate. CDV, the 20 um ibias decoupling capacitor, had been left out of the
floorplan.

CDV now sits under CQ2, its top plate joined to the ibias track by a metal4 strap and its bottom plate to
the vss line through the generator's bottom-plate strip. Its via pad to the ibias track was first drawn
within 1.34 um of CQ2's MIM layer (capm.11) and now lies 1.52 um from it.
