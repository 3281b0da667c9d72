# Quiet window of the supply-noise bench inside the settling

The first vin_noise bench took its quiet ripple over the 150 periods before the sine started. The run starts from VOUT preset at VREF with the main code at 0, and at 3 mA the loop needs about 70 periods to settle, so the window still held the settling swing. At tt it read 33.4 mV quiet and 20.8 mV with the sine, a rise of -12.5 mV. The VOUT trace showed the loop steady at 11.4 mV from 750 ns on.

We now take the quiet ripple over the last 100 periods before the sine. The rerun at tt gives 11.4 mV quiet, 20.8 mV noisy and a rise of 9.4 mV.
