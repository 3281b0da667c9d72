# VREF kick with the drawn comparator

The vref_kick row (at most 1 mV) stays missed with the drawn comparator. The whole-circuit comparator bench gives 1.42 mV at ss_cold and 2.15 mV at ff_cold (extracted comparator and trim array, schematic clock buffer). The block bench at ff_cold shows the shape. INP rises by 1.6 mV within 150 ps of the CKC edge and settles 0.19 mV above its level before the edge. MK gives its channel charge back as soon as CKC crosses INP less one threshold, while M1 draws its charge only as TAIL and then XP fall, so the two cancel in total but not in time.

Three attempts on the extracted block bench at ff_cold, each changing one thing in the extracted netlist:

| Attempt | Kick | INP 1 ns after the edge |
|---|---|---|
| as drawn (MK 8u/0.5u, 15 pF) | 2.13 mV | +0.19 mV |
| MK at half width | 1.08 mV | -0.96 mV |
| MK at 0.7 of its width | 1.50 mV | -0.50 mV |
| 20 pF in place of 15 pF | 1.60 mV | +0.14 mV |

A smaller MK trades the spike for a lasting step, which brings back the 150 ns drift that MK was added to remove, and the largest capacitor the architecture allows only scales the spike by 0.75. Meeting the row needs MK to give its charge back with the input pair's timing (for example from a delayed copy of CKC), which is a change of the circuit and was not tried. The row stays pending.
