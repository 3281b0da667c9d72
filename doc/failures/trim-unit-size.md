# Trim unit far too large, then too small at ss_cold

The first varactor unit was 0.5 um by 0.5 um, 3.3 fF inverted and 0.85 fF idle. Adding 0.25 fF of plain capacitance to one latch node moved the trip point by 4 mV at tt, so the comparator's latch nodes (about 12 fF each) make the trip point move about 16 mV per fF, and fifteen idle units on one side alone moved it beyond 30 mV. We went to minimum-length units of 0.3 um width (0.23 fF between the two states).

The offset bench then gave a trim step of 1.75 to 2.0 mV at tt and 2.0 to 2.5 mV at ff_cold, but 1.0 to 1.25 mV at ss_cold over four samples, below the 1.3 mV lower bound of the step budget: the trip point moves by the unit's share of the node capacitance times the input pair's I/gm, which is smallest cold and at 1.1 V. We widened the unit to 0.4 um, which scales every step by about 1.3 and keeps the largest, at ff_cold, under 3 mV.
