# Sampler: cascode stress when the sampling gate is discharged

In track the cascode node is held at VDD, so the cascode device sees only boot_gate - VDD. When hold begins, the node is pulled to ground faster than boot_gate falls, and for a moment the cascode device sees more than VDD + 0.1 V: 1.43 V at typ, 1.39 V at slow_hot, 1.49 V at slow_cold and 1.45 V at fast_cold (settle bench). Only fast_hot stays under, at 1.37 V. A weaker pull-down (0.3/0.26 um) lowered it from 1.49 V at typ; pulling it down slower still delays the opening of the sampling switches against the drivers, and a cascode gated at VDD cannot bring it under VDD + 0.1 V at slow_cold even when discharging slowly, since the node then sits near VDD - Vth while boot_gate is still about 0.96 V above the input. Discharging boot_gate into boot_bottom instead of ground was tried: it drives boot_bottom and boot_top above their track levels and moves the stress to other devices.

This is outside the windows that the budget names (steady track and hold, and the first 2 ns of track), but the settle bench prints it, since its figures cover the run up to the end of the first trial. It is not fixed.
