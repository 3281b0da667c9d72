# Smaller unit step on the extracted array

The trim block bench gives a unit step of 0.18 fF at ss_cold, 0.19 fF at tt and 0.21 fF at ff_cold on the extracted array, against 0.28, 0.29 and 0.32 fF on the schematic. The layout is not the cause. The extracted devices carry pre_layout=0, which in the kit's MOS model shortens the overlap and charge lengths that pre_layout=1 adds for schematic simulation. The same extracted netlist with pre_layout=1 gives 0.29 fF at tt, equal to the schematic.

This is not fixed in the layout, since the unit size belongs to the schematic. The trim step in the comparator (1.3 to 3.0 mV in the trim budget) must be checked again once the offset bench runs on the extracted array, and the unit widened if the step at ss_cold falls under 1.3 mV.
