# Shift: timestep stall at slow_hot

In the fresh-clone sign-off run of commit 0c36c79 (2026-12-22), the shift testbench stopped in mismatch sample 2 at slow_hot with "Timestep too small ... trouble with node vdd" at 0.39 us, before its ninth decision, so that run had no figure for offset_shift and offset_drift. The other 39 runs at the five corners, and all 24 runs at the crossing corners, ran through. The testbench then ran at reltol 1e-5 with no step limit.

Cause. The stall comes a few nanoseconds after clk falls, when the latch regenerates, and moves from one decision to another with the timestep history; it is the stall that the trim testbench met (see the note on the trim testbench's timestep stalls). Runs by hand on the slow_hot samples (2026-12-22) showed that no tolerance cures it: at reltol 1e-4 with no step limit, 3 of 8 samples stalled; with the supply's 1 Ohm source cut to 1 mOhm, 1 of 8 still stalled, still naming node vdd; rshunt 1e9, abstol 1e-10 and vntol 1e-5 each let one of the three stalled samples through and stalled the other two. A decision that stalls and is run again from an operating point gets its figure, but signoff counts the run as failed once its log holds the stall, so a retry is no cure.

Attempts (2026-12-22). First, the trim testbench's cure: reltol 1e-4 (the kit's default) with a 0.1 ns step limit. All 40 runs at the five corners ran through (signoff sim, 8 mismatch samples a corner), sample 2 at slow_hot among them, but sample 7 at slow_cold_bcs stalled the same way at 0.86 us, with the step cut to 1.25e-22 s. On that sample by hand, itl4 100 and gmin 1e-10 stalled at the same instant; a 0.05 ns limit at 1e-4 (205 s), reltol 1e-5 with the 0.1 ns limit (212 s) and reltol 1e-5 with no limit (146 s) ran through with the same figures.

Fix. reltol 1e-5 with no limit, run again on every sample with the new control section (below), had finished 35 runs at the five corners and 20 at the crossings when it was stopped, and had stalled in 2 of them (slow_cold sample 8 and slow_hot sample 6), so the testbench takes reltol 1e-4 with the 0.1 ns step limit, which costs no more CPU. The control section is now one loop of decisions with a stage for the search, each tracking and each bisection, so the decision step is written once, and the bisections take 5 steps over ±1.6 mV in place of 7 over ±3.2 mV. The five corners meet offset_shift and offset_drift in all 40 runs; the crossing run at slow_cold_bcs, sample 7, is listed open with its stall.

Crossing run (2026-12-22). The bench now simulates the calibration view, and the macro carries its own supply decoupling (the decap cell, about 10 pF beside the 1 Ohm of the supply pin), with the 0.1 ns step limit kept. All 8 mismatch samples at slow_cold_bcs ran through, sample 7 with a residual of 0.75 mV and a drift residual of 0.85 mV (signoff sim of the crossings configuration). The two changes came in together and were not run apart, so the run does not say which of them carried the sample through. The mismatch draws moved with the netlist, so sample 7 is not the same draw as before.
