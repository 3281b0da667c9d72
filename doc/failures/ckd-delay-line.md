# CKD delay line with long limiters

The first delay line had three starved stages with 0.15 um by 1.0 um limiters and a fourth with 0.6 um limiters, followed by a restoring inverter and the CKD driver. In a hand netlist without tap wiring it gave 1.78 ns of lag at ss_hot and 1.41 ns at ss_cold. Once the schematic carried 1 fF of wiring on each tap, the clock_buffer bench gave 2.57 ns at ss_hot, 2.01 ns at ss_cold and 1.46 ns at tt, above the lag window at the slow corners. Long limiters are far from velocity saturation, so their current falls with temperature and the lag was 1.27 times longer hot than cold.

We replaced them with six starved stages whose limiters are 0.15 um by 0.27 um. The bench now gives 1.54 ns at ss_cold, 1.76 ns at ss_hot, 1.04 ns at tt and 0.66 ns at ff_cold, a hot-to-cold ratio of 1.15, and the whole buffer draws 21.6 uA at tt.
