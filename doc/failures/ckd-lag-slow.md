# CKD too late at ss_hot

With the clock_buffer bench loaded by the real comparator on CKC and the controller's input cells on CKD, CLK to CKD was 1.93 ns at ss_hot. That leaves less than 2.0 ns for the main code within the 4 ns that the loop tolerates. The CKD delay line's limiters were widened from 0.15 um to 0.2 um. That gives 1.72 ns at ss_hot, 1.58 ns at ss_cold, 1.06 ns at tt and 0.67 ns at ff_cold (clock_buffer bench, schematic). At 0.26 um ss_hot fell to 1.54 ns, but ff_cold fell to 0.61 ns, and DEC must settle 0.2 ns before CKD there (comparator bench, 0.204 ns at 0.2 um).
