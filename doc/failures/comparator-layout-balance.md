# Trip point moved by the drawn wiring

On the extracted comparator the block bench put the trip point at +2.0 mV at ss_cold against +0.94 mV on the schematic. Setting every wiring capacitance to the mean of its mirrored pair gave back +0.94 mV, so the shift comes from the wiring alone. One tenth of a femtofarad more on XP moves the trip point by -0.83 mV at ss_cold, and about a fifth of that on OUTP.

The XN drain track over the input pair lies 0.5 um nearer the gate heads than the XP track and took 0.28 fF from the INP bus, against 0.05 fF from XP to INN. We put a VSS shield on Metal2 outside each drain track, so each sees the other on one side and VSS on the other, and started both X columns at the same height. The two nodes now differ by 0.05 fF (6.89 against 6.94 fF of wiring). Taking the gate contacts of M1 and M2 up to the same height changed nothing measurable. Running both drain tracks across the whole row balanced nothing either and added 1.5 fF to each node, so it was dropped.

What is left is +0.6 mV from XP and XN, +0.2 mV from OUTP and OUTN (the two crossing straps sit at different heights) and about +0.2 mV between them. The block bench gives +2.10, +1.76, +1.94 and +2.25 mV at tt, ss_cold, ss_hot and ff_cold (extracted, code 0, no trim array) against the 2 mV of the systematic offset budget. The offset is trimmed out in the loop, but the trim range pays for it.
