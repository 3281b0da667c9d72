# Latch NMOS mismatch referred to the input

With the cross-coupled NMOS at 2 um by 0.13 um, a 10 mV shift on the gate of one of them moved the trip point by 8 mV at tt, so their threshold mismatch (7.6 mV a device at that area) reached the input almost in full. Ten mismatch samples at tt spread the trip point with a sigma of about 8 mV against the 4 mV budget. The X nodes collapse to VSS within 100 ps of CKC, the input pair leaves saturation, and the latch pair then sets the currents itself.

Larger NMOS latch devices lower their mismatch, and a longer channel also regenerated faster at ss_cold (0.13 um: 0.81 ns; 0.22 um: 0.63 ns). A smaller tail lowers the referred fraction (0.38 with a 0.5 um tail) but pushed the ss_cold decision past 0.8 ns, so the tail stayed at 4 um.
