# Shift: CPU time of a comparator decision with the frontend

The shift testbench instantiates the frontend (both samplers, the 22 drivers and the DAC) in place of ideal bottom-plate sources and bare reset switches. That adds 364 PSP instances to the 100 of the comparator, the trim array and the kit cells, and every one of them is evaluated at every Newton iteration although the frontend holds a steady state. A comparator decision takes about 160 accepted time points, most of them at the start of evaluation, in the regeneration and at the reset edge, so a longer or shorter clock period changes little. With every decision of the start-up search and of each probe block simulated, one run took 280 to 310 s of CPU at typ and 440 s at slow_cold (reltol 1e-5), against about 70 s for the earlier testbench with ideal sources.

Looser tolerances are no way out. reltol 1e-3 moved a trip point by 0.8 mV and chgtol 1e-13 changed the code found at typ from 48 to 51, while reltol 1e-4 stalled the timestep (see the note on comparator timestep failures).

The testbench runs all decisions of one temperature in a single transient, paused after each decision, with a 40 ns clock whose evaluation phase of 15 ns leaves the latch resolved at every corner. The transient has no noise, so the seven decisions of a search bit or of a probe block at one code come out alike, and one decision is simulated and counted seven times. With every decision simulated, every block in the first two mismatch samples at typ was unanimous, and the codes and residuals matched the one-decision runs.

Second cut (2026-12-22). The trip points are bisected over ±1.6 mV in 5 steps (0.1 mV), the window moving on by its width when every decision goes one way, in place of ±3.2 mV in 7 steps. A run makes 32 to 37 decisions: 6 in the search, 15 in the three bisections and the rest in tracking (4 to 5 blocks after the supply moves, 6 to 9 after the temperature moves). reltol 1e-4 with a 0.1 ns step limit took 127 to 147 s of CPU at slow_hot, 130 to 156 s at slow_cold, 100 to 113 s at typ and 109 to 129 s at the fast corners (signoff sim, 8 mismatch samples each), against 190 to 210 s at slow_hot for the earlier testbench; codes found and tracked were the same and trip points moved by at most 0.1 mV. It stalled once at a crossing corner (see the note on the shift testbench's stall at slow_hot), and reltol 1e-5 with no limit took about as long and stalled more often, so reltol 1e-4 with the 0.1 ns limit stays. A 30 ns clock (15 ns of reset in place of 25) saved only 11% more at slow_cold and moved two trip points by one bisection step, so the clock stays at 40 ns. The runs remain above the 60 s aimed at, which is listed with the sign-off's CPU time.
