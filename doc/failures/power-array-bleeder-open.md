# Bleeder left open at VOUT

In the first layout the LVS found 58 nets in the layout against 57 in the schematic, with one end of the rhigh bleeder on a net of its own. The bleeder lies under the VOUT strap, and its end contact was drawn on Metal2 with no Via2 up to the strap. The same end also failed M2.d, since the contact's own Metal2 is 0.133 um2 against the 0.144 um2 minimum area.

We widened the Metal2 of that end to 0.37 um by 0.4 um and put a Via2 on it. The layout matches the schematic since.
