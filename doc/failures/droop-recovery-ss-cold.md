# Recovery at ss_cold after the load step

With the drawn comparator, trim array and power array and the 200 ps output delay of the co-simulation view, the droop bench at ss_cold gives a recovery of 240.8 ns against at most 200 ns (clean-clone CI run). The earlier run with the schematic comparator and a 50 ps view delay gave 148 ns.

The trace of that run shows the shape. VOUT falls to 854.6 mV within 60 ns of the step, the main code climbs, and VOUT overshoots to 920.5 mV at about 150 ns. It is back in the band of the last 100 periods by 200 ns. At 230 to 240 ns one dip reaches 895.8 mV, 1.1 mV under the band (896.9 to 905.9 mV, the steady ripple widened by 2 mV on each side), and that is the last exit. The steady ripple at ss_cold is only 4.5 mV, so the band is the narrowest of the four corners.

This is the first attempt on the row, and it stays on the pending list. The lever is the overshoot after the step, which comes from the main code still rising while the extra units take effect: a slower controller view (150 ps more than before) and a slower drawn comparator both add to it.
