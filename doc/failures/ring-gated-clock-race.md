# Gated ring clock against the decision register

The decision register p runs on CKD, because it must see DEC while the ring is parked, and the ring registers run on the gated clock, which arrives one gate cell later. The first synthesised netlist had a hold miss from p into the ring registers of -0.017 ns at the fast Liberty corner and -0.034 ns at the slow one, with one gate cell driving all thirty ring flip-flops. The same race broke the gate-level logic bench with the kit's zero-delay Verilog models (8286 failures), where the gated flip-flops took the new p in the same edge.

We split the gated clock over three gate cells of about ten flip-flops each and repair hold at both Liberty corners with a 50 ps margin after synthesis, which leaves 0.09 ns of hold slack at the fast corner. The gate-level bench now runs with typical delays from SDF and gives 0 failures. Zero-delay gate-level runs of this netlist are not meaningful and are not used.
