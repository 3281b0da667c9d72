# Unit switch too small for the ballast share

With the unit switch at 23 um (eight fingers) and the rppd ballast at 1.5 um by 1.7 um, a DC sweep of one unit at ss_hot (1.1 V, 125 C, wcs, VOUT at 0.9 V) gave 0.401 mA with the resistor taking only 0.744 of the unit drop. The share must be at least three quarters at ss_hot, so the fast-to-slow unit ratio would drift towards 3.0.

The resistor share rises only with a stronger switch, because a longer resistor also cuts the current below 0.40 mA. We widened the switch to 26 um and kept the resistor at 1.7 um. The array bench now gives 0.413 mA a unit with a share of 0.766 at ss_hot, and 1.155 mA at ff_cold (1.32 V, -40 C), a ratio of 2.79.
