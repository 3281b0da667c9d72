# Main code one period behind the decision

The first controller captured DEC in the decision register p at CKD and clocked the arc, n, the run count and the slot flags on the same CKD edge, from the registered p. Those registers therefore took each decision one period after it had reached the dither pair. At every reversal the run count still held the old run, so the 2K rule stepped n once more in the old direction. In the whole-circuit startup bench at tt (transistors, d_cosim controller) the loop never reached mode one. VOUT settled into a 143 mV peak-to-peak limit cycle with a period of about 230 ns, and the main code swung from 0 to 7. A discrete loop model with the same lag gave 143.6 mV and a span of 7, and 11 mV with a span of 0 without the lag. The model tolerates the new main-code current up to about 4 ns after the CLK rise and rings at 6 ns, so clocking the state on the falling edge of CKD would have been too late.

We now keep p alone on CKD and clock the rest of the ring state on a copy of CKD delayed by a kit delay cell, a buffer and the gate cells. The state registers take p in the same period, so n steps at the edge whose decision completes K equal decisions, and a reversal restarts the run without a step. Both next states are computed from the stored state during the period, and p only selects between them. The delay between the two clocks, which is also the resolution time left to p, is 1.03 ns at the slow Liberty corner and 0.46 ns at the fast one. With the present output logic it cannot reach 0.5 ns at the fast corner without pushing the main code past its 2.0 ns, because the cell delays scale by about 2.2 between the corners. The select path keeps 0.048 ns of setup slack at the slow corner and 0.035 ns at the fast one.

The dither pair reaches ON 0.79 ns after CKD at the slow corner, and the main code 1.98 ns after CKD. The reference model in the logic bench now updates the state with the decision of the same edge. The first-cut RTL fails that bench (1178 failures), while the new RTL and the gate-level netlist with typical SDF delays give 0 failures and 0 unknown outputs. The startup bench at tt now gives 11.4 mV of ripple with a code span of 0, and VOUT settles 539 ns after EN rises.
