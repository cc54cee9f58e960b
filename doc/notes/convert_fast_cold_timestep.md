# Convert: timestep failure at fast_cold

The convert bench at fast_cold stopped with "Timestep too small" at 7.56 us, during the start-up calibration, where the comparator decides with both inputs at VRST and its latch regenerates from a difference of well under a millivolt. The other four corners ran to the end, with every code within 1 LSB. The trim testbenches met the same failure earlier and were cured with reltol 1e-5 and a 0.1 ns step limit in the transients that decide near the trip point.

The same fast_cold deck run outside CI with reltol 1e-5 (step limit unchanged at 2 ns) ran to the end: code error 1 LSB, READY after 53.8 cycles, trim code 49, 2212 s of CPU against 1408 s for typ at reltol 1e-4. It is not adopted yet, because every convert run would then take about 1.6 times as long and the five corners have not been run with it. Until then the codes and ready rows have no figure at fast_cold and are listed as open.
