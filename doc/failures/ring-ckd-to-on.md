# CKD to ON over 0.8 ns at the slow Liberty corner

ON must settle 0.8 ns after CKD at the slow Liberty corner (1.08 V, 125 C). The first synthesis, with one clock gate cell for the ring and no fanout repair, gave 2.74 ns: 0.50 ns through the gate cell into thirty flip-flops, 0.49 ns of clock to output into a large load, and four gates. Each ON bit needs its own arc bit, two neighbours on each side, the registered decision, the slot side and the full-ring flag, so at least two gates follow the flip-flops.

We split the gated clock over three cells, wrote each output as a NAND of three kept terms, reduced the arc update to one rotation and one join (323 cells from 421), and repaired fanout and timing after synthesis. That left 1.17 ns at the slow corner, 0.84 ns from the decision register.

Since the state registers moved to the delayed state clock, the 0.8 ns limit applies to the dither path alone, from the decision register through its buffer and two gates. The main code has its own limit of 2.0 ns from CKD. Three changes brought both paths inside their limits. The slot flags enter each output one gate from the end, the next-state logic reads the arc through one buffer a bit, so every arc flip-flop drives only its seven output gates and that buffer, and the repair works to a 0.1 ns setup margin. The synthesised netlist now gives 0.785 ns for the dither pair and 1.975 ns for the main code at the slow corner, and 0.351 ns and 0.873 ns at the fast corner. These figures are from the netlist before placement and clock tree synthesis, which add wire delay and a clock tree.
