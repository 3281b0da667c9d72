# Co-simulation outputs, time reversals and unknown levels

The gate-level co-simulation view gives the two inputs of each unit's last gate, and the last gate is on transistors. Three things went wrong on the way.

- An inverting dac_bridge (out_low at the supply, out_high at 0) does not invert. Its output ramped to 479 V within 20 ns in a 30 ns run of the startup deck. The inversion is now an XSPICE d_inverter ahead of an ordinary bridge.
- With the d_cosim delay at 1 ps, the model cuts the analog step at each output after Icarus has already run ahead. The startup deck at tt logged 379 time reversals, which void a run. With 50 ps the same 400 ns run logged none, at the same CPU time. So the view adds 50 ps to every output, which makes the loop a little slower than the SDF delays alone.
- At 50 ps, one unit gate turned on 1.6 ns after time 0, before EN rose. Icarus gives unknown values until the reset has passed through the gate delays, and the bridge turns an unknown into half the supply. The wrapper now gives a high output only where the gate input is a known 0, so an unknown leaves the unit off.
