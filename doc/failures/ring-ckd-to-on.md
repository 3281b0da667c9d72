# CKD to ON over 0.8 ns at the slow Liberty corner

ON must settle 0.8 ns after CKD at the slow Liberty corner (1.08 V, 125 C). The first synthesis, with one clock gate cell for the ring and no fanout repair, gave 2.74 ns: 0.50 ns through the gate cell into thirty flip-flops, 0.49 ns of clock to output into a large load, and four gates. Each ON bit needs its own arc bit, two neighbours on each side, the registered decision, the slot side and the full-ring flag, so at least two gates follow the flip-flops.

We split the gated clock over three cells, wrote each output as a NAND of three kept terms, reduced the arc update to one rotation and one join (323 cells from 421), and repair fanout and timing after synthesis. The worst path is now 1.17 ns at the slow corner (0.84 ns from the decision register) and 0.52 ns at the fast corner. With the ring registers moved to CKD and no gate cell, the same RTL gives 0.86 ns, so the gate cell costs about 0.3 ns and the logic alone still misses by 0.06 ns. The budget stays unmet in the synthesised netlist. It has not been measured after placement and clock tree synthesis, which add wire delay and a clock tree. Because DEC no longer passes a 2:1 select, the lower bound of the CKD lag falls by one select delay, which the loop timing can give to CKD to ON.
