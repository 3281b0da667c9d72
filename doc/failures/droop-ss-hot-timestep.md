# Droop bench stopped at ss_hot

After the moving turn mark went into the RTL, the clean-clone CI run stopped the droop bench at ss_hot on a time step too small at 1.666 us, 814 ns after the load step, so droop and recovery gave no value there. The other corners ran through. The mark changes which unit hands over to which at each turn advance, so the run passes other switching instants than before, and one of them left the kit's MOS models without a converged step.

We set gmin to 1e-15 in the droop deck, the setting that the trim search already uses as a retry. A rerun of the same deck at ss_hot ran through in 317 s of user time with 44.2 mV of droop and 165.9 ns of recovery, the figures of the earlier runs.
