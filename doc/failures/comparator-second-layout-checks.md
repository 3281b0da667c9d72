# Second comparator layout, first checks

The first run of the new Magic script gave 301 errors in Magic's own rule deck and an extraction with INP shorted to VSS.

- Most errors were via end enclosure (M2.c1, V2.c1, M3.c1, M4.c1). Vias sat at the ends of 0.2 um tracks with no metal beyond them. Every via now gets a landing 0.05 um past it on both metals, along the track.
- The top gate heads of the NMOS latch and the bottom heads of the PMOS latch were 0.06 um apart (Gat.b), and the inverter PMOS came within 0.05 um of the VIN well tie (pSD.i). The latch rows and everything above them moved up, by 0.5 um in all at the PMOS row.
- The metal1 tap of the latch gate bar at the axis reached the first VIN strip of M5 and M6. Magic reported it only as a width error at the notch, but it was a short from OUTP and OUTN to VIN. The tap now stops 0.23 um short of the strip.
- The INP line under the tail row ran on Metal3 across the VSS column. Its outer part is now on Metal2.

After these changes the kit's deck reports no errors and the layout matches the schematic.
