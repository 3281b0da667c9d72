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

## Select tree and state clock

We then moved the select tree into the RTL as seven select buffers on Q_N, each on at most eight multiplexers, and let the flow build no select leaves of its own. The attempts below run from the RTL of that time, and the figures are at the slow corner.

| Attempt | What changed | Worst setup | Dither pair | Main code | Select, data | Select, enables |
|---|---|---|---|---|---|---|
| 11 | buf_4 select buffers, kept from the floorplan on | -0.228 ns | 0.987 ns | 2.228 ns | -0.161 ns | -0.124 ns |
| 12 | as 11 with buf_8 select buffers | -0.212 ns | 0.937 ns | 2.177 ns | -0.212 ns | -0.090 ns |
| 13 | as 11, the select buffers released to the repair after global placement | -0.228 ns | 0.987 ns | 2.228 ns | -0.112 ns | -0.121 ns |
| 14 | as 11, the bits that reset high through their multiplexer inverted, gate enables from Q_N through one inverter, leaf nets renamed | -0.185 ns | 0.941 ns | 2.185 ns | -0.170 ns | -0.059 ns |
| 15 | as 14 with the select buffers released | -0.238 ns | 0.971 ns | 2.238 ns | -0.203 ns | 0.036 ns |
| 16 | as 14 with the RTL's buf_1 state buffer kept | -0.432 ns | 0.942 ns | 2.432 ns | -0.022 ns | 0.038 ns |
| 17 | as 16 with a second buf_1 in the state clock | -0.571 ns | 0.937 ns | 2.571 ns | 0.055 ns | 0.132 ns |

Attempt 17 is the flow as committed. At the fast corner it gives 0.030 ns of setup slack, and every select endpoint is met at both corners.

- Buf_4 buffers on Q_N load it with 45 fF of pins and wire (0.42 ns) and then take 0.28 ns into their own wires (attempt 11). Buf_8 buffers load Q_N even more (attempt 12). The repair builds a second level when it may (attempt 13), which helps the data paths but not the enables.
- The gate enables have about 0.27 ns less time than the data paths, because the gate cells latch them one gate delay before the flip-flops see the state clock, with 0.20 ns of setup. From Q through a buf_2 leaf they missed by 0.09 to 0.12 ns in every attempt up to 13. One inverter from Q_N takes them to -0.06 ns and leaves Q to the dither leaves, and the longer state clock of attempts 16 and 17 meets them.
- A first version of attempt 14 made the enable net with make_net, which connect_pin could not find. The gate enables were left open, and the routed check still passed, so it now fails on any open input. The hook edits the database directly.
- The dither and select leaves had nets of the same name as their buffers. The SPEF reader took a node of such a net for a pin of the buffer and dropped the net's wires without an error, so attempts 8 to 13 and the figures committed before timed these leaves without wires. The leaf nets now carry their own names, and the routed check fails on any driver with loads that the SPEF leaves unannotated.
- With the wires counted, the select path needs more state clock lag than the stock flow's state buffer gives. Keeping the RTL's buf_1 adds 0.17 ns at the gate cells (attempt 16), and a second buf_1 closes the select path at both corners (attempt 17).
- The main code's worst path is the full flag, through one placement buffer into the A2 input of every dither gate. Every cycle of lag added to the state clock adds to it, so it now misses the 2.0 ns by 0.571 ns. The full flag only keeps the clear pair on when n reaches 16, and the units that turn on as n steps come through the kept registers, 2.112 ns after CKD in attempt 17. The startup bench gives 3.709 ns from the CLK rise to their unit gates at ss_hot with the project's netlist, against the 4 ns that the loop tolerates.

Setup stays negative in two paths that the select tree and the clocking cannot reach: the dither pair (the decision register, one leaf, the o21ai_1 and the nand2_2) and the full flag into the dither gates. Closing them needs a faster dither and output stage in the RTL.
