# Sampler and driver: delay stages

Long-channel inverters first set the delays. Their large gate-drain charge pushed their outputs about 0.1 V past the rails, beyond VDD + 0.1 V at 1.2 V. The sampler's stages are now minimum inverters loaded with a 1 x 1 um gate capacitor.

In the driver, capacitor-loaded stages would cost about 0.3 uW per driver at 500 kS/s (six 70 fF nodes, estimated), so they were replaced by starved stages. With the long device on the supply side, its channel charge jumped onto the output when the short device turned on, and the delay nearly vanished: the drivers drove 0.9 ns before the sampling switches had opened at fast_hot. The long device now sits on the output side, and the drivers turn on 0.68 ns (fast_cold) to 2.3 ns (slow_hot) after the switches are off.
