# Setup slack of the controller after the stock flow

The controller must route with no violation and with no negative setup or hold slack at the slow and fast Liberty corners, with the 5% derate and the project's SDC. The setup figure includes the two CKD to ON budgets (0.8 ns for the dither pair, 2.0 ns for the main code) and the select path from the decision register into the state registers and the gate enables. Hold and routing are met in every attempt below. Setup is not.

Each attempt is one whole run of the flow from the RTL, timed on the routed netlist with the flow's extracted parasitics (flow/ctrl_flow.sh, then the same two OpenSTA sessions). Every attempt keeps the delay cell, the state buffer, the arc buffers and the last gates dont_touch, leaves the ports unbuffered and keeps the clock tree builder off CKD. The figures are at the slow corner unless marked.

| Attempt | What changed | Worst setup | Dither pair | Main code | Select |
|---|---|---|---|---|---|
| 1 | the RTL's dither and select buffers kept as well | -0.358 ns | 1.158 ns | 2.330 ns | -0.093 ns |
| 2 | those two buffers left to the flow | -0.374 ns | 1.058 ns | 2.374 ns | -0.054 ns |
| 3 | as 1, with the project's Yosys netlist (before its own repair) in place of the flow's synthesis | -0.361 ns | 1.161 ns | 2.309 ns | -0.059 ns |
| 4 | as 2, state buffer resized from buf_1 to buf_2 | -0.242 ns | 1.042 ns | 2.227 ns | -0.232 ns |
| 5 | as 2, state buffer resized to buf_4 | -0.227 ns | 0.998 ns | 2.227 ns | -0.207 ns |
| 6 | as 5, with a 0.3 ns setup margin for the repair | -0.249 ns | 1.000 ns | 2.218 ns | -0.249 ns |
| 7 | as 5, at 60% utilisation and 0.80 placement density | -0.253 ns | 1.005 ns | 2.253 ns | -0.243 ns |
| 8 | as 5, with one level of leaf buffers built at floorplan | -0.222 ns | 0.956 ns | 2.222 ns | -0.071 ns |
| 9 | as 8, state buffer resized to buf_8 | -0.158 ns | 0.958 ns | 2.130 ns | -0.111 ns |
| 10 | as 9, gate enables from Q_N through an inverter and leaf buffers for the full flag | -0.158 ns | 0.958 ns | 2.157 ns | -0.125 ns |

Attempt 9 is the flow as committed. At the fast corner it gives -0.033 ns of setup slack and 0.113 ns of hold slack.

## Causes

- The kit's fanout limit of 8 binds every net that feeds the 18 output stages. The repair builds chains of two or three buf_16 behind the RTL's dither and select buffers (attempt 1), which costs 0.24 ns on the dither pair against the netlist before placement. The leaf buffers of attempt 8 replace those chains with one level.
- The dither pair cannot meet 0.8 ns with the RTL as it is. In attempt 9 the decision register takes 0.46 ns into its 37 fF load, one leaf buffer 0.16 ns, the o21ai_1 0.09 ns and the nand2_2 into 32 fF 0.25 ns. Attempt 10 moved the gate enables off Q and the register still took 0.46 ns, because the three leaf buffers and their wires are most of that load.
- The main code and the select path share the state clock lag, so any change to the lag moves one by as much as the other (attempts 4, 5 and 9). In attempt 9 the select path needs the state clock at least 1.07 ns after CKD with the clock derated early (register, select buffer, leaf, multiplexer and setup), and the main code needs it at most 0.98 ns after CKD with the clock derated late (register, leaf, o21ai_1 and nand2_2 take 1.02 ns of the 2.0 ns). The derate alone makes the late lag 0.13 ns longer than the early one. No lag meets both, so the two were balanced at -0.10 to -0.13 ns.
- Repair margin and placement density only moved the figures by run-to-run scatter of about 0.03 ns (attempts 6 and 7).

With the moving turn mark in the RTL (five more flip-flops and their next-state logic, a seventh gate cell), the committed flow gives -0.185 ns at slow and -0.061 ns at fast, hold 0.265 and 0.099 ns, no routing violation, the dither pair 0.985 ns, the main code 2.171 ns and the select path -0.150 ns, with 946 cells.

Closing setup needs a change in the RTL, which would also move every loop figure. The candidates are the faster last stage that the design review lists (a stronger output gate, p's Q_N into two buffers that each drive half the multiplexers) and fewer loads on the decision register.
