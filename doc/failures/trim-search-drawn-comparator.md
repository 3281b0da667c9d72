# Trim search with the drawn comparator

The offset bench at ss_cold (20 samples, extracted comparator and trim array, schematic clock buffer) ended with 4 of 20 samples failed, so its three rows were not measured. In each failed sample the staircase at code 0 was placed from a code far from it and the trip point was not found within the four window shifts. The code 0 window is the trip point of the nearest searched code plus its distance times the step between two adjacent codes. On the drawn blocks that step read anything from 0.25 to 1.5 mV (0.25 mV staircase resolution on steps of about 0.7 mV), so over ten codes the window can be off by more than the 8 mV that the shifts cover.

The drawn comparator also narrows the trim range. The comparator bench at ss_cold gives -9.6 to +12.4 mV for codes -15 and +15 (22.0 mV, 0.73 mV a code), against 26.0 mV with the schematic comparator, because the layout adds about 5 fF of wiring to each latch node. The 16 samples that ran gave an untrimmed offset of +3.4 mV mean and 4.8 mV sigma, a trimmed offset of at most 0.88 mV and a least trim margin of 2.5 mV.

The search now takes the step over the widest span of codes already measured, and allows eight shifts of half a window. A first version shifted by a whole window, so two windows only touched. At tt sample 9 the trip point at code 7 sat on their common edge, and the search swung between them until it gave up (4 of 80 samples failed in the first whole-circuit run with the drawn comparator, at tt, ss_hot and ff_cold). With half-window shifts the four failed samples, rerun by hand, each found their code, and the clean-clone CI run gives all 80 samples (trimmed offset at most 0.63 mV, least trim margin 2.5 mV at ss_cold).
