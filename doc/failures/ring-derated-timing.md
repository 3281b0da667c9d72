# Controller paths with the 5% derate and the real ON load

The budgets are the dither pair at most 0.8 ns and the main code at most 2.0 ns after CKD at the slow Liberty corner, both with the flow's 5% derate. The select path into the state registers must also keep a non-negative slack. We timed the synthesised netlist in OpenSTA after each change (make controller, flow/ctrl_sta.tcl), with 32 fF on each ON port for the driver and the longest ON wire.

- First attempt, as the first circuit had it: ON from a NAND3 into 10 fF and no derate. The dither pair took 0.785 ns and the main code 1.975 ns. The same netlist with the derate gives 0.824 ns, 2.074 ns and -0.043 ns on the select path.
- Second attempt: ON from a kit a22oi for the kept pairs and a nand2_2 with the dither term, a buf_16 after the decision register, four gate cells of at most eight flip-flops, and the real load. The dither pair took 0.825 ns and the main code 2.109 ns. The select path was at -0.187 ns, because the decision register's output drove both buffer trees and the state took its select through two buffers and an AND-OR.
- Third attempt: the decision register as a dfrbp_2, with Q to the dither buffers and Q_N to one state-select buffer, one kit multiplexer for each state bit, and own strong flip-flops for the slot flags and for the full flag of the dither gates. At the slow corner the dither pair takes 0.959 ns, the main code 2.158 ns, and the select path -0.060 ns. At the fast corner these are 0.426 ns, 0.950 ns and -0.015 ns.

No single change closes all three. The decision register alone takes 0.37 to 0.45 ns from CKD at the slow corner, and the nand2_2 into 32 fF takes another 0.24 ns. The select path needs about 1.0 ns of state-clock lag, while the main code leaves about 1.05 ns for it after the output gates. The derate widens that gap by another 0.1 ns. The third netlist is kept because it has the eight flip-flops a gate cell and the kit output gates that the co-simulation view draws on transistors. The misses stay on the pending list with these figures.

A fourth change, made for the lost edges in the co-simulation view, moved each unit's kept term into a flip-flop of its own on two more gate cells. At the slow Liberty corner the main code now takes 2.088 ns and the dither pair 0.922 ns, and the select path, which now fans out to 18 more multiplexers, is at -0.109 ns (-0.037 ns at the fast corner).
