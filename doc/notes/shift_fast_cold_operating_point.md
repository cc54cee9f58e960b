# Shift: operating point failing at fast_cold

The shift testbench with the frontend in place stopped at its first operating point in mismatch sample 8 at fast_cold (-40 C, 1.32 V). Dynamic gmin stepping, true gmin stepping and source stepping all failed, so the run has no figure and the offset_shift and offset_drift rows have no value there. The other 39 runs at the five corners found their operating point. The earlier testbench, without the samplers and drivers, did not fail there.

The cause has not been found yet. The samplers add nodes that only capacitors and off devices hold in the reset state (the gate_m rail below ground), and the output latch is forced by an initial condition, so the next step is to start the testbench from a supply ramp, as the whole-circuit testbench does, instead of an operating point at full supply.
