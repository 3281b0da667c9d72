# Trim control lines held by different NAND states

The first offset_trim drove each varactor control line straight from a NAND of TRIM[k] with TRIM[4] or its inverse. With every unit off, the lines on one bank were held high by two PMOS in parallel and those on the other bank by one, and the internal NMOS nodes floated on one bank and were grounded on the other. As XP and XN fall by a volt in 100 ps, the overlap of fifteen units bounces the control lines, so the two banks loaded the latch nodes differently. The staircase at tt put the trip point at +7.5 mV with TRIM = 00000 and at -7.5 mV with TRIM = 10000, two codes that both mean s = 0.

Each control line now ends in its own inverter, which for an idle unit is in the same state on both banks, and the select logic sits in front of it as a NOR of the inverted bits. The two s = 0 codes give the same trip point within the 0.25 mV staircase step.
