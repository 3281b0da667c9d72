# Trim runs stalling at ff_cold

The offset bench at ff_cold with twenty mismatch samples lost two of them: one ngspice run of each sample stopped with "timestep too small" at VIN, at the first clock edge in one and at 52 ns in the other. The trim procedure already retried a stalled run with a finer maximum step and then with a smaller gmin, and both retries stalled in the same place.

A rerun of those two decks with a 0.1 ns maximum step and reltol of 1e-4 finished cleanly, so the procedure now tries that as its last retry. The offset bench at ff_cold then gave all twenty samples: trimmed offset at most 1.38 mV, least trim margin 20.5 mV.
