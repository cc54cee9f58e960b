# Trim testbench: timestep stalls in the continuous run

The trim testbench runs the search and every bisection as one transient of clock cycles, stopping at the end of each decision to set the next trial. At reltol 1e-4 with no step limit, runs stopped with "Timestep too small ... trouble with node vdd" a few nanoseconds after the falling clock edge: four of eight mismatch samples at typ (with a 50 fF rail capacitor on vdd), and samples 5 and 6 at fast_hot_low and 2 and 3 at slow_cold_bcs (without it). The failures were not all close to a trip point. In sample 3 at slow_cold_bcs the second search decision, about 20 mV from its trip point, stopped after steps of 2.2 and 2.8 ns: the di nodes ramp almost linearly while the pair integrates, so the truncation error allowed steps that leapt over the integration into the regeneration, and the step could not recover there.

The transient now has a step limit of 0.5 ns. Sample 3 at slow_cold_bcs then ran through at 0.5 ns and at 1 ns, and so did the reltol 1e-5 run without a limit, which cost 181 s of CPU against 131 s with the 0.5 ns limit. Removing the rail capacitor, whose 50 fs time constant with the 1 Ohm source only stiffens the run, did not cure the stalls by itself. A pacing clock with breakpoints every 1 ns in the integration window did not cure them either. A cycle that still stops early is run again from an operating point, and a run without every trip point bracketed prints no figure.
