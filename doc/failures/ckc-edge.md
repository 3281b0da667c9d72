# CKC edge over 100 ps at ss_hot

With a 3 um / 6 um CKC driver behind a 0.8 um / 1.2 um input inverter, the clock_buffer bench at ss_hot gave a CKC rise of 102.5 ps into a comparator load estimate of a 12 um tail and four 2.5 um reset switches, plus 10 fF of route. The edge must be at most 100 ps.

We widened the driver to 4.5 um / 9 um and the input inverter to 1.3 um / 2 um, and made the load estimate heavier (a 16 um tail and four 3 um reset switches) to sit near the top of the expected comparator load. The rise is now 88 ps at ss_hot and 43 ps at ff_cold.
