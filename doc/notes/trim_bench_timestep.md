# Trim testbench: timestep stalls in the continuous run

The trim testbench runs the search and every bisection as one transient of clock cycles, stopping at the end of each decision to set the next trial. At reltol 1e-4 with no step limit, runs stopped with "Timestep too small ... trouble with node vdd" a few nanoseconds after the falling clock edge: four of eight mismatch samples at typ (with a 50 fF rail capacitor on vdd), and samples 5 and 6 at fast_hot_low and 2 and 3 at slow_cold_bcs (without it). The failures were not all close to a trip point. In sample 3 at slow_cold_bcs the second search decision, about 20 mV from its trip point, stopped after steps of 2.2 and 2.8 ns: the di nodes ramp almost linearly while the pair integrates, so the truncation error allowed steps that leapt over the integration into the regeneration, and the step could not recover there.

The transient now has a step limit of 0.5 ns. Sample 3 at slow_cold_bcs then ran through at 0.5 ns and at 1 ns, and so did the reltol 1e-5 run without a limit, which cost 181 s of CPU against 131 s with the 0.5 ns limit. Removing the rail capacitor, whose 50 fs time constant with the 1 Ohm source only stiffens the run, did not cure the stalls by itself. A pacing clock with breakpoints every 1 ns in the integration window did not cure them either. A cycle that still stops early is run again from an operating point, and a run without every trip point bracketed prints no figure.

Calibration view (2026-12-22). On the calibration view, with the 0.1 ns limit at the kit's reltol of 1e-4, the sign-off run in a fresh clone of commit bffb81b stalled in trim at fast_cold, samples 2 and 3 (the cycle was run again and gave a figure, but signoff voids a run whose log holds the stall), and in shift at fast_cold, sample 6, which had no figure. Removing the decap did not cure it (shift sample 5 and trim sample 3 at fast_cold then stalled). A 0.08 ns limit and reltol 5e-5 with the 0.1 ns limit each ran all 8 samples of both testbenches at fast_cold through with the same residuals, at about the same CPU time as each other. reltol 5e-5 then stalled shift at slow_cold, sample 5, in a run of 132 trim and shift runs over the five corners and the crossings (signoff sim). reltol 1e-5 with the 0.1 ns limit ran fast_cold sample 6 through, as it had run slow_cold_bcs sample 7 on the whole frontend, and ran all 133 trim and shift runs of both configurations through, at about 1.5 times the CPU time of 1e-4 (trim 49 s against 32 s a run). A 0.08 ns limit at reltol 1e-4 also ran all 133 through, with every row met, at about 1.2 times the CPU time of the 0.1 ns limit (signoff sim of both configurations, 2026-12-22). The latch's regeneration time constant at fast_cold is close to 0.1 ns, so a step of that size can still leap into it. trim and shift run at reltol 1e-4 with the 0.08 ns limit; view_check, whose five runs have not stalled at 0.1 ns, stays there.
