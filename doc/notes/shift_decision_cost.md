# Shift: CPU time of a comparator decision with the frontend

The shift testbench instantiates the frontend (both samplers, the 22 drivers and the DAC) in place of ideal bottom-plate sources and bare reset switches. That adds 364 PSP instances to the 100 of the comparator, the trim array and the kit cells, and every one of them is evaluated at every Newton iteration although the frontend holds a steady state. A comparator decision takes about 160 accepted time points, most of them at the start of evaluation, in the regeneration and at the reset edge, so a longer or shorter clock period changes little. With every decision of the start-up search and of each probe block simulated, one run took 280 to 310 s of CPU at typ and 440 s at slow_cold (reltol 1e-5), against about 70 s for the earlier testbench with ideal sources.

Looser tolerances are no way out. reltol 1e-3 moved a trip point by 0.8 mV and chgtol 1e-13 changed the code found at typ from 48 to 51, while reltol 1e-4 stalled the timestep (see the note on comparator timestep failures).

The testbench now runs all decisions of one temperature in a single transient, paused after each decision, with a 40 ns clock whose evaluation phase of 15 ns leaves the latch resolved at every corner. The transient has no noise, so the seven decisions of a search bit or of a probe block at one code come out alike, and one decision is simulated and counted seven times. With every decision simulated, every block in the first two mismatch samples at typ was unanimous, and the codes and residuals matched the one-decision runs. The trip points are bisected over ±3.2 mV in 7 steps (0.05 mV). A run still takes 127 to 181 s of CPU at typ and 195 to 257 s at slow_cold (8 mismatch samples each), which is above the 60 s aimed at for the sign-off's CPU budget and is listed as open.
