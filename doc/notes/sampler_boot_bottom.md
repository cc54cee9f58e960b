# Sampler: boot_bottom below ground at the start of track

boot_bottom was released in the same gate delay that started to raise the sampling gate. The gate charge then came out of the bootstrap capacitor while boot_bottom floated, and boot_bottom fell to -0.35 V, which put 1.55 to 1.62 V across two devices.

boot_bottom is now released two delay stages after the gate starts to rise, and its pull-down is 3 um. The worst Vgs and Vgd of the sampler are now 1.17 V at slow_cold and 1.37 V at fast_hot, under VDD + 0.1 V.
