# Shift: operating point failing at fast_cold

The shift testbench with the frontend in place stopped at its first operating point in mismatch sample 8 at fast_cold (-40 C, 1.32 V). Dynamic gmin stepping, true gmin stepping and source stepping all failed, so the run had no figure and the offset_shift and offset_drift rows had no value there. The other 39 runs at the five corners found their operating point, and the earlier testbench, without the samplers and drivers, did not fail there.

A plain operating point of the same netlist converged. The transient's operating point, which also holds the output latch by its initial condition, did not. The samplers' gate_m rails are held in hold by capacitors alone, and giving those nodes and gate_m a starting value of 0 V with .nodeset let the operating point converge (a global 1 TOhm shunt did too, but was not adopted). With the nodeset, all eight samples at fast_cold ran through: residual 0.825 mV and drift residual 0.925 mV worst (shift, fast_cold, 8 samples, 2026-12-22).
