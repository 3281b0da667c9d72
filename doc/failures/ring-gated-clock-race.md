# Gated ring clock against the decision register

The decision register p runs on CKD, because it must see DEC while the ring is parked, and the ring registers ran on the gated clock, which arrived one gate cell later. The first synthesised netlist had a hold miss from p into the ring registers of -0.017 ns at the fast Liberty corner and -0.034 ns at the slow one, with one gate cell driving all thirty ring flip-flops. The same race broke the gate-level logic bench with the kit's zero-delay Verilog models (8286 failures), where the gated flip-flops took the new p in the same edge.

The ring registers now take the new p in the same edge on purpose, on a clock delayed by a delay cell, a buffer and the gate cells, so the race became a timed path. The SDC gives it a setup check on the delayed edge of the same period, with 0.048 ns of slack at the slow corner and 0.035 ns at the fast one. Because the gate cells must latch a high decision one delay after CKD, p drives the scan enable of each kit scan gate cell directly, so the decision passes no OR gate on its way into the latch. The reset release follows the state clock, which keeps it clear of the state registers' own edge, and the worst hold slack is 0.133 ns at the fast corner. The gate-level bench still runs with typical delays from SDF, which hold the delayed clock, and gives 0 failures. Zero-delay gate-level runs of this netlist are not meaningful and are not used.
