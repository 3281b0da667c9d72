# Recovery after the load step

With the drawn comparator, trim array and power array and the 200 ps output delay of the co-simulation view, the droop bench at ss_cold gives a recovery of 240.8 ns against at most 200 ns (clean-clone CI run). The earlier run with the schematic comparator and a 50 ps view delay gave 148 ns.

That run's VOUT trace, and a rerun of its deck with the unit count and the decision saved, show the shape. VOUT falls to 854.6 mV within 60 ns of the step, and n climbs from 4 to 12, one unit every period once the run of high decisions reaches 2K. VOUT overshoots to 920.5 mV at about 150 ns. The take-back and the descent at full rate bring n to 7, two under the 9 that the 4 mA load needs, so at 230 to 240 ns one dip reaches 895.8 mV. That is 1.1 mV under the band (896.9 to 905.9 mV, the steady ripple widened by 2 mV on each side) and the last exit. The steady ripple at ss_cold is only 4.5 mV, so the band is the narrowest of the four corners.

## Attempts

We tried the run length at which n goes to full rate, the lever on both the overshoot and the descent after it. Each attempt rebuilt the controller (synthesis, repair, SDF) in a separate tree and ran the startup and droop benches at the four corners (`signoff sim`, extracted blocks).

| Full rate from | Recovery tt, ss_cold, ss_hot, ff_cold | Droop, worst | Code span, worst | Result |
|---|---|---|---|---|
| 2K = 6 (as built) | 66.5, **240.8**, 165.8, 0 ns | 46.7 mV | 1 | ss_cold misses by 41 ns |
| K + 1 = 4 | 147.8, 107.7, 116.4, 181.4 ns | 39.1 mV | **3** at ss_hot | every recovery met, lco_mode lost |
| K + 2 = 5 | **208.1**, 122.5, 191.9, 84.9 ns | 39.5 mV | 1 | tt misses by 8 ns |

At K + 1 the steady runs of four decisions step n again, so at ss_hot the code wanders over three units and the ripple grows to 16.2 mV. At K + 2 the load and vin_noise benches also held at every corner, but at tt the descent at full rate rings. VOUT overshoots by 21 mV, falls to 882.9 mV (11 mV under the band) and crosses the band twice more before 1070 ns.

We kept 2K. Its miss is one shallow dip at the corner with the narrowest band, while K + 2 rings at typical. The recovery row stays on the pending list with 240.8 ns at ss_cold. Each rule meets the row at some corners and misses it at another by where the step falls in the limit cycle, so the loop model, with its u(VOUT) and the rule as a parameter, is the place to choose the full-rate length and a take-back of more than one unit.
