# Convert: timestep failure at fast_cold

The convert bench at fast_cold stopped with "Timestep too small" at 7.56 us, during the start-up calibration, where the comparator decides with both inputs at VRST and its latch regenerates from a difference of well under a millivolt. The other four corners ran to the end, with every code within 1 LSB. The trim testbenches met the same failure earlier and were cured with reltol 1e-5 and a 0.1 ns step limit in the transients that decide near the trip point, but the whole-circuit run already takes about 23 minutes of CPU with reltol 1e-4 and a 2 ns limit, so the same settings there were not adopted without a run that shows their cost.

Not fixed. The codes and ready rows have no figure at fast_cold and are listed as open.
