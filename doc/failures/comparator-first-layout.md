# First drawn comparator

A first Magic script of the comparator (common-centroid input pair with dummies on TAIL, mirrored latch, logic beside the latch, XP and XN between VSS shields) passed the kit's DRC and matched in LVS, but it is not in the design yet, because it missed the comparator's own decision-time budget.

- One cap_cmim of 100 by 100 um breaks the kit's MIM.g rule (at most 5625 um2 a device). A split in the layout alone fails LVS, which compares area and perimeter, so the 15 pF must become two 100 by 50 um halves in the schematic too (about 0.25 % more capacitance from the perimeter term).
- On the extracted netlist the decision at 1 mV overdrive took 1.19 ns at ss_cold and 1.10 ns at ss_hot against 0.8 ns (CKC from a kit inverter through 1 kohm, DEC on a flip-flop input and 10 fF). The schematic without its wire-load estimates already took 0.84 ns at ss_cold on that bench. The layout adds about 10 fF to each of XP, XN, OUTP and OUTN, where the schematic assumed 2 fF and 1 fF, and about 0.24 ns of the extra time is in the latch.
- The trip point moved from about +1 mV on the schematic to +4.0 to +5.0 mV extracted. A first routing put it at -9.6 mV, because CKC coupled 0.37 fF more into OUTP than into OUTN (about 48 mV a fF). Shielded, symmetric tracks brought it back.

The latch and the output NOR gates must be sized against the real wiring before the block is drawn again.
