# Lost edges in the co-simulation view

The startup bench at tt showed a main-code span of 2 on the repaired circuit, in a pattern that repeated every 26 periods. We reran it with the controller's nets dumped from Icarus, every ON node saved and the XSPICE events at the view's outputs printed. Each time, one unit stayed on for 180 to 230 ns although the gate-level controller had turned it off, and the loop took n down and up again around it.

- The output gates decoded the kept term from the arc and the slot flags, whose flip-flops sit on different gate cells. Over 2400 ns the kept inputs carried 241 pulses of 10 to 200 ps on units that leave or stay, and every pulse of exactly 50 ps lost its second edge at the XSPICE node. We moved the kept term into a flip-flop of its own for each unit, loaded from the next state with the rest of the ring. The gate-level logic bench gives 0 failures against the reference model.
- The rerun still lost clean edges: two kept outputs that changed 10 ps after a third never reached their nodes, and the span rose to 4 with 45 mV of ripple. d_cosim takes one of two paths when Icarus reports an output. Within its delay of the analog time it posts the change at once. Later than that, it cuts the analog step back to the output and posts the change at the next call, and that path dropped changes. With the maximum step of the loop benches at 100 ps and a delay of 50 ps the second path was taken often. With a delay of 200 ps, a 1300 ns run at tt lost no output and held n at 3 from the end of the start-up on. With 50 ps and a longer input queue it lost the same two edges. With 120 ps the whole startup bench at tt still showed one excursion of n from 2 to 5 and a span of 3.

The view now delays every output by 200 ps, so the controller in the loop benches is 150 ps slower than with the old 50 ps. The startup bench at tt with this view (2820 ns, every output event printed) lost no output, and gave a span of 0 and 13.2 mV of ripple. A loop bench with a longer maximum step than 100 ps may need a longer delay.
