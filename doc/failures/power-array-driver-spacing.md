# Driver rows too close in the first power array layout

The first layout of the slice failed the kit's DRC with 36 pSD.j errors (pSD closer than 0.30 um to the driver NMOS gate) and 36 Cnt.b errors (contacts closer than 0.18 um). The substrate tap under the VSS rail reached to 1.35 um, and the pSD grown around it came within 0.30 um of the NMOS gate 0.3 um above. The NMOS and PMOS gate bars faced each other with their poly contacts 0.14 um apart.

We lowered the tap and the VSS rail by 0.35 um and moved the driver PMOS up by 0.2 um, which puts its gate poly 0.2 um clear of the NMOS gate poly. The rest of the slice moved up with it. DRC is clean since.
