# Latch node coupling to the weight-8 control track

With the finger centres 0.9 um from the outer control track, the extracted netlist gave 1.43 fF from XP to CP[3], against 0.085 fF a finger on the other weights (0.68 fF expected for eight fingers). CP[3] is the outer track, so it runs under the poly ends of all fifteen fingers and takes their fringe field. Each latch node carried 4.90 fF of wiring, about five times the 1 fF that the schematic had assumed.

The finger centres now sit 1.9 um from that track, inside the height that the decode rows already set. CP[3] fell to 1.05 fF and the wiring on each latch node to 4.62 fF. A further 1 um gained only 0.05 fF. The coupling is to a static line and is the same on both nodes, so it adds load but no offset.
