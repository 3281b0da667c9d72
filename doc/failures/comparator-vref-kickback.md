# VREF kickback with the 15 pF capacitor alone

With only the 15 pF capacitor at INP, the input transistor's channel charge (about 27 fC between the evaluation and reset phases) stepped VREF by 1.8 mV at every CKC edge behind the 10 kohm source. The average returns to 0.9 V only with the 150 ns time constant of 10 kohm and 15 pF, so every run that restarts from an operating point saw the trip point drift by up to 1 mV over its first 300 ns, which the production trim could not afford to wait out at each code.

We added MK, a transistor of the input's size with its gate on INP and its source and drain on CKC. Its channel forms while CKC is low and gives back the charge the input takes at each evaluation. The block bench at tt now shows a 0.13 mV step between phases, no drift, and a systematic offset of +1.1 mV at code 0 (the spike left at the CKC edge), inside the 2 mV budget. The cost is about 40 fF more on CKC.
