# Controller paths with the 5% derate and the real ON load

The budgets are the dither pair at most 0.8 ns and the main code at most 2.0 ns after CKD at the slow Liberty corner, both with the flow's 5% derate. The select path into the state registers must also keep a non-negative slack. We timed the synthesised netlist in OpenSTA after each change (make controller, flow/ctrl_sta.tcl), with 32 fF on each ON port for the driver and the longest ON wire.

- First attempt, as the first circuit had it: ON from a NAND3 into 10 fF and no derate. The dither pair took 0.785 ns and the main code 1.975 ns. The same netlist with the derate gives 0.824 ns, 2.074 ns and -0.043 ns on the select path.
- Second attempt: ON from a kit a22oi for the kept pairs and a nand2_2 with the dither term, a buf_16 after the decision register, four gate cells of at most eight flip-flops, and the real load. The dither pair took 0.825 ns and the main code 2.109 ns. The select path was at -0.187 ns, because the decision register's output drove both buffer trees and the state took its select through two buffers and an AND-OR.
- Third attempt: the decision register as a dfrbp_2, with Q to the dither buffers and Q_N to one state-select buffer, one kit multiplexer for each state bit, and own strong flip-flops for the slot flags and for the full flag of the dither gates. At the slow corner the dither pair takes 0.959 ns, the main code 2.158 ns, and the select path -0.060 ns. At the fast corner these are 0.426 ns, 0.950 ns and -0.015 ns.

No single change closes all three. The decision register alone takes 0.37 to 0.45 ns from CKD at the slow corner, and the nand2_2 into 32 fF takes another 0.24 ns. The select path needs about 1.0 ns of state-clock lag, while the main code leaves about 1.05 ns for it after the output gates. The derate widens that gap by another 0.1 ns. The third netlist is kept because it has the eight flip-flops a gate cell and the kit output gates that the co-simulation view draws on transistors. The misses stay on the pending list with these figures.

A fourth change, made for the lost edges in the co-simulation view, moved each unit's kept term into a flip-flop of its own on two more gate cells. At the slow Liberty corner the main code now takes 2.088 ns and the dither pair 0.922 ns, and the select path, which now fans out to 18 more multiplexers, is at -0.109 ns (-0.037 ns at the fast corner).

The select tree was then rebuilt in the RTL. We timed each version with make controller.

- Seven buf_8 select buffers on Q_N, each on at most eight multiplexers: -0.079 ns. Q_N takes 0.46 ns into their inputs.
- Seven inv_4, with the multiplexer inputs swapped: -0.141 ns. Q_N falls slowly into the inverters (0.56 ns).
- Seven buf_4 or buf_2: -0.009 and -0.008 ns. Only the two arc bits that reset high missed, because synthesis stores them inverted and put an inverter between the multiplexer and the flip-flop.
- Seven buf_4, and the bits that reset high pass the multiplexer inverted: 0.013 ns at slow and 0.022 ns at fast. Yosys needs opt_expr after dfflibmap to fold the inverter pair at D, which abc otherwise maps to a buf_1.
- The same with a second buf_1 in the state clock, for the stock flow's wires: 0.094 ns at slow and 0.056 ns at fast. The state clock lag is 1.111 ns and 0.497 ns, the dither pair takes 0.930 ns and the main code 2.214 ns through the full flag (1.855 ns through the kept registers) at slow.
