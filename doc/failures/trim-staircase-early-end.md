# Staircases ended early

The trim search spends most of its time in the staircases, and a staircase often reads three or more zeros in a row above its trip point before its last level. We tried ending it there. The ngspice session of the sample paused the transient with "stop after" a number of time points near each level, the search read TEST from the points so far, and the run was resumed until the staircase had read three zeros in a row after its first one, or had read a zero at its first level. On the offset bench at tt and ss_cold no decision ever turned back to 1 after three zeros, so the count of ones could not change.

At tt the 20 samples kept every figure with 19% fewer time points, and every trace matched the old one up to where it ended. At ss_cold sample 2 changed. Its staircase at code 0 left the old time points at 92 ns, where the uninterrupted run takes a step of 14 fs onto the CLK edge and the resumed run steps across it. One decision moved, so untrimmed_mv went from -0.375 to -0.625 mV, trim_margin_mv from 10.5 to 11.5 mV and step_mv from 0.5 to 0.75 mV. A single pause after 643, 828, 829 or 830 time points gave the same divergence at the same point, while runs in the same session without a pause matched the batch runs. In ngspice 45 a resumed transient is therefore not the transient it interrupted, and we did not find out which state the resume changes.

The search now runs every staircase to its last level and never pauses a run. Pausing once without resuming, and repeating the staircases that had not settled, would save under 2% of the bench by our estimate from the recorded windows, so we left it out. An early end needs a way to read TEST during a run that is never interrupted.
