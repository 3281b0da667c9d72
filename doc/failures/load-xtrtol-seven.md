# Load bench stopped with the co-simulation tolerance at 7

To bring CI under its CPU budget we set `.option xtrtol=7` in the load deck, the value that had halved a first-circuit loop deck. At ss_hot the run stopped on a time step too small at 275.6 ns, so neither mean error gave a value.

We set xtrtol to 3 instead. The load bench then ran at all four corners with both mean errors within 0.03 mV of the run without it (2.726 against 2.736 mV at 1 mA and ss_hot), in about a fifth less CPU time. The supply-noise and startup decks take the same setting, each checked at the four corners against the clean-clone CI run at commit 38f4970 before it was kept. In the model bench's whole-circuit run it moved the transistor ripple at ss_hot from 9.175 to 9.049 mV and model_agreement from 9.3 to 10.8 %, for 7 % less CPU time, so that run keeps the default.
