# Trim array layout, first DRC run

The first layout of the trim array passed LVS but failed the kit's DRC in 20 places. The VIN tap strips ended 0.1 um inside the ends of their n-well, against the 0.24 um enclosure of NW.e. The gate contacts of the eight control inverters each carried a via1 with no metal2 on it, because those gates are wired on metal1 from the NOR output, so the bare via failed the metal2 endcap (M2.c1) and area (M2.d) rules.

The tap strips now stop 0.3 um inside the n-well, and a gate contact gets its via1 only where the gate leaves on metal2.
