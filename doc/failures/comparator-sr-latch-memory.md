# SR latch loading the comparator outputs by state

The first comparator drove a NAND SR latch straight from OUTP and OUTN, with the OUT inputs at the top of the NMOS stacks. During reset both OUT nodes sit at VIN, and the NAND whose output is low holds an inverted channel under its OUT input while the other does not, so OUTP and OUTN carried different loads set by the last decision. A staircase of VOUT at tt found the trip point 14 mV above VREF coming up and far below it coming down.

Moving the OUT inputs to the bottom of the stacks cut this to a memory of about 0.8 mV (decisions alternating over that band in the same staircase at tt), because the NAND PMOS still turns on near the common-mode level that OUT passes through at low VIN. We placed an inverter on each OUT node and built the latch from NOR gates behind them. The staircase at tt now flips within 0.2 mV in both directions, at the cost of one gate on the rising DEC edge (0.63 ns at ss_cold against 0.8 ns).
